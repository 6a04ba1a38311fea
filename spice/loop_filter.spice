.subckt loop_filter vss in vctrl

* zero
XR1 in zero vss sky130_fd_pr__res_high_po w=1.41 l=9.21 $ 2.4 kOhm, wide for matching and low 1/f
* 110 repeated 30 um units of 1.818 pF make 200 pF
XC1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_26 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_27 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_28 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_29 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_30 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_31 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_32 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_33 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_34 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_35 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_36 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_37 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_38 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_39 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_40 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_41 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_42 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_43 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_44 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_45 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_46 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_47 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_48 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_49 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_50 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_51 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_52 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_53 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_54 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_55 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_56 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_57 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_58 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_59 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_60 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_61 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_62 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_63 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_64 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_65 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_66 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_67 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_68 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_69 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_70 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_71 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_72 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_73 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_74 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_75 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_76 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_77 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_78 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_79 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_80 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_81 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_82 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_83 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_84 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_85 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_86 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_87 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_88 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_89 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_90 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_91 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_92 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_93 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_94 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_95 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_96 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_97 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_98 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_99 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_100 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_101 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_102 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_103 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_104 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_105 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_106 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_107 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_108 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_109 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_110 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ripple
XC2_1 in vss sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31 $ 1.4 pF unit, four make 5.6 pF
XC2_2 in vss sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31 $ 1.4 pF unit, four make 5.6 pF
XC2_3 in vss sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31 $ 1.4 pF unit, four make 5.6 pF
XC2_4 in vss sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31 $ 1.4 pF unit, four make 5.6 pF

* third pole
XR3 in vctrl vss sky130_fd_pr__res_high_po w=1.41 l=2.27 $ 0.8 kOhm
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF

* wire loads
Cwin in vss 20f $ wire estimate
Cwzero zero vss 30f $ wire estimate, across the c1 array
Cwvctrl vctrl vss 10f $ wire estimate

.ends loop_filter
