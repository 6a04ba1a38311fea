`timescale 1ns / 1fs

module pilqa_reset_tb;

  localparam real REF_PERIOD   = 10.0;
  localparam real FB_PERIOD    = 9.97;
  localparam int  STILL_CYCLES = 200;
  localparam int  RUN_CYCLES   = 2000;

  logic       ref_clk;
  logic       fb_clk;
  logic       rst_n;
  logic [1:0] bus_addr;
  logic [7:0] bus_wdata;
  logic       bus_write;
  logic       bus_read;
  logic [7:0] bus_rdata;
  logic [2:0] band;
  logic       cp_en;
  logic       hold;
  logic       bias_en;
  logic       locked;
  logic       cal_fail;
  logic       ref_missing;

  pilqa_ctrl dut (
    .ref_clk    (ref_clk),
    .fb_clk     (fb_clk),
    .rst_n      (rst_n),
    .bus_addr   (bus_addr),
    .bus_wdata  (bus_wdata),
    .bus_write  (bus_write),
    .bus_read   (bus_read),
    .bus_rdata  (bus_rdata),
    .band       (band),
    .cp_en      (cp_en),
    .hold       (hold),
    .bias_en    (bias_en),
    .locked     (locked),
    .cal_fail   (cal_fail),
    .ref_missing(ref_missing)
  );

  bit released;
  bit fb_running;
  int edges;
  int unknowns;
  bit seen [0:7];

  initial begin
    ref_clk = 1'b0;
    forever #(0.5 * REF_PERIOD) ref_clk = !ref_clk;
  end

  // fb stays still through reset and for a while after it
  initial begin
    fb_clk = 1'b0;
    wait (fb_running);
    forever #(0.5 * FB_PERIOD) fb_clk = !fb_clk;
  end

  function automatic string output_name(input int index);
    case (index)
      0: return "band";
      1: return "cp_en";
      2: return "hold";
      3: return "bias_en";
      4: return "locked";
      5: return "cal_fail";
      6: return "ref_missing";
      default: return "bus_rdata";
    endcase
  endfunction

  always @(posedge ref_clk)
    if (released) begin
      logic [7:0] unknown;
      edges++;
      unknown = {$isunknown(bus_rdata), $isunknown(ref_missing), $isunknown(cal_fail), $isunknown(locked),
                 $isunknown(bias_en), $isunknown(hold), $isunknown(cp_en), $isunknown(band)};
      for (int i = 0; i < 8; i++)
        if (unknown[i] && !seen[i]) begin
          seen[i] = 1;
          unknowns++;
          $display("unknown %s at %.1f ns", output_name(i), $realtime);
        end
    end

  // reads of every register while the sequencer runs
  task automatic read_all();
    for (int address = 0; address < 4; address++) begin
      @(negedge ref_clk);
      bus_addr = address;
      bus_read = 1'b1;
      @(negedge ref_clk);
      bus_read = 1'b0;
    end
  endtask

  initial begin
    rst_n = 1'bx;
    bus_addr = 2'd0;
    bus_wdata = 8'd0;
    bus_write = 1'b0;
    bus_read = 1'b0;
    released = 0;
    fb_running = 0;
    edges = 0;
    unknowns = 0;
    foreach (seen[i])
      seen[i] = 0;

    #1;
    rst_n = 1'b0;
    repeat (20) @(posedge ref_clk);
    #1;
    rst_n = 1'b1;
    released = 1;

    repeat (STILL_CYCLES) @(posedge ref_clk);
    read_all();
    fb_running = 1;
    repeat (RUN_CYCLES) @(posedge ref_clk);
    read_all();

    $display("reset unknowns %0d edges %0d", unknowns, edges);
    $finish;
  end

endmodule
