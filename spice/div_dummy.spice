* dummy divider chain on the Q tank
.subckt div_dummy vdd vss ib_first ib_second inp inn

* The Q tank carries a copy of the I tank's whole divider chain, because a copy of the first stage's clock input
* alone, trimmed at tt, left Q about 1 degree off quadrature at ff. The stages are copied device by device,
* because a listed cell that instantiates another listed cell brings a second definition of it into every
* bench's cells, which the stress check rejects. tests/test_div_dummy.py holds the copy to both dividers.

* first stage, as xdiv1
* tail reference
xrshift_first ib_first ref_first vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ as in cml_div2
xmref_first ref_first ref_first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as in cml_div2
xcib_first ib_first vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as in cml_div2
cwib_first ib_first vss 3f $ as in cml_div2
cwref_first ref_first vss 3f $ as in cml_div2

* clock gate bias
xrbp_first ib_first ckgp_first vss sky130_fd_pr__res_high_po w=0.35 l=28.3 $ as in cml_div2
xrbn_first ib_first ckgn_first vss sky130_fd_pr__res_high_po w=0.35 l=28.3 $ as in cml_div2
xccp_first inp ckgp_first sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as in cml_div2
xccn_first inn ckgn_first sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as in cml_div2
cwckgp_first ckgp_first vss 3f $ as in cml_div2
cwckgn_first ckgn_first vss 3f $ as in cml_div2

* master latch, tracks while clkp is high
xrcmm_first vdd mtop_first vss sky130_fd_pr__res_high_po w=3.5 l=1 $ as in cml_div2
xrmp_first mtop_first mp_first vss sky130_fd_pr__res_high_po w=1 l=2 $ as in cml_div2
xrmn_first mtop_first mn_first vss sky130_fd_pr__res_high_po w=1 l=2 $ as in cml_div2
cwmtop_first mtop_first vss 2f $ as in cml_div2
xmtmp_first mn_first outn_first mst_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmtmn_first mp_first outp_first mst_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmhmp_first mn_first mp_first msh_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmhmn_first mp_first mn_first msh_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmcmt_first mst_first ckgp_first mtail_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmcmh_first msh_first ckgn_first mtail_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmtailm_first mtail_first ref_first vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 as=6.38 ad=6.38 ps=48.4 pd=48.4 $ as in cml_div2
cwmp_first mp_first vss 4f $ as in cml_div2
cwmn_first mn_first vss 4f $ as in cml_div2
cwmst_first mst_first vss 1f $ as in cml_div2
cwmsh_first msh_first vss 1f $ as in cml_div2
cwmtail_first mtail_first vss 2f $ as in cml_div2

* slave latch, tracks while clkn is high
xrcms_first vdd stop_first vss sky130_fd_pr__res_high_po w=3.5 l=1 $ as in cml_div2
xrsp_first stop_first outp_first vss sky130_fd_pr__res_high_po w=1 l=2 $ as in cml_div2
xrsn_first stop_first outn_first vss sky130_fd_pr__res_high_po w=1 l=2 $ as in cml_div2
cwstop_first stop_first vss 2f $ as in cml_div2
xmtsp_first outn_first mp_first sst_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmtsn_first outp_first mn_first sst_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmhsp_first outn_first outp_first ssh_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmhsn_first outp_first outn_first ssh_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmcst_first sst_first ckgn_first stail_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmcsh_first ssh_first ckgp_first stail_first vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2
xmtails_first stail_first ref_first vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 as=6.38 ad=6.38 ps=48.4 pd=48.4 $ as in cml_div2
cwoutp_first outp_first vss 6f $ as in cml_div2
cwoutn_first outn_first vss 6f $ as in cml_div2
cwsst_first sst_first vss 1f $ as in cml_div2
cwssh_first ssh_first vss 1f $ as in cml_div2
cwstail_first stail_first vss 2f $ as in cml_div2

* second stage, as xdiv2
* tail reference
xrshift_second ib_second ref_second vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ as in cml_div2_slow
xmref_second ref_second ref_second vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as in cml_div2_slow
xcib_second ib_second vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as in cml_div2_slow
cwib_second ib_second vss 3f $ as in cml_div2_slow
cwref_second ref_second vss 3f $ as in cml_div2_slow

* clock gate bias
xrbp_second ib_second ckgp_second vss sky130_fd_pr__res_high_po w=0.35 l=28.3 $ as in cml_div2_slow
xrbn_second ib_second ckgn_second vss sky130_fd_pr__res_high_po w=0.35 l=28.3 $ as in cml_div2_slow
xccp_second outp_first ckgp_second sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as in cml_div2_slow
xccn_second outn_first ckgn_second sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as in cml_div2_slow
cwckgp_second ckgp_second vss 3f $ as in cml_div2_slow
cwckgn_second ckgn_second vss 3f $ as in cml_div2_slow

* master latch, tracks while clkp is high
xrcmm_second vdd mtop_second vss sky130_fd_pr__res_high_po w=3.5 l=1 $ as in cml_div2_slow
xrmp_second mtop_second mp_second vss sky130_fd_pr__res_high_po w=1 l=2 $ as in cml_div2_slow
xrmn_second mtop_second mn_second vss sky130_fd_pr__res_high_po w=1 l=2 $ as in cml_div2_slow
cwmtop_second mtop_second vss 2f $ as in cml_div2_slow
xmtmp_second mn_second outn_second mst_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmtmn_second mp_second outp_second mst_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmhmp_second mn_second mp_second msh_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmhmn_second mp_second mn_second msh_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmcmt_second mst_second ckgp_second mtail_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmcmh_second msh_second ckgn_second mtail_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmtailm_second mtail_second ref_second vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 as=6.38 ad=6.38 ps=48.4 pd=48.4 $ as in cml_div2_slow
cwmp_second mp_second vss 4f $ as in cml_div2_slow
cwmn_second mn_second vss 4f $ as in cml_div2_slow
cwmst_second mst_second vss 1f $ as in cml_div2_slow
cwmsh_second msh_second vss 1f $ as in cml_div2_slow
cwmtail_second mtail_second vss 2f $ as in cml_div2_slow

* slave latch, tracks while clkn is high
xrcms_second vdd stop_second vss sky130_fd_pr__res_high_po w=3.5 l=1 $ as in cml_div2_slow
xrsp_second stop_second outp_second vss sky130_fd_pr__res_high_po w=1 l=2 $ as in cml_div2_slow
xrsn_second stop_second outn_second vss sky130_fd_pr__res_high_po w=1 l=2 $ as in cml_div2_slow
cwstop_second stop_second vss 2f $ as in cml_div2_slow
xmtsp_second outn_second mp_second sst_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmtsn_second outp_second mn_second sst_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmhsp_second outn_second outp_second ssh_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmhsn_second outp_second outn_second ssh_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmcst_second sst_second ckgn_second stail_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmcsh_second ssh_second ckgp_second stail_second vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in cml_div2_slow
xmtails_second stail_second ref_second vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 as=6.38 ad=6.38 ps=48.4 pd=48.4 $ as in cml_div2_slow
cwoutp_second outp_second vss 6f $ as in cml_div2_slow
cwoutn_second outn_second vss 6f $ as in cml_div2_slow
cwsst_second sst_second vss 1f $ as in cml_div2_slow
cwssh_second ssh_second vss 1f $ as in cml_div2_slow
cwstail_second stail_second vss 2f $ as in cml_div2_slow

* latch loads
xloadmp_second mp_second vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ as in cml_div2_slow
xloadmn_second mn_second vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ as in cml_div2_slow
xloadoutp_second outp_second vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ as in cml_div2_slow
xloadoutn_second outn_second vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ as in cml_div2_slow
.ends div_dummy
