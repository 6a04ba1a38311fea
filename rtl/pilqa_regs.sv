module pilqa_regs (
  input  logic       clk,
  input  logic       rst_n,

  input  logic [1:0] bus_addr,
  input  logic [7:0] bus_wdata,
  input  logic       bus_write,
  input  logic       bus_read,
  output logic [7:0] bus_rdata,

  input  logic       locked,
  input  logic       cal_fail_set,
  input  logic       ref_lost,
  input  logic [2:0] band,
  input  logic [1:0] phase,

  output logic       enable,
  output logic       manual,
  output logic [2:0] manual_band,
  output logic       restart,
  output logic [3:0] bias_settle,
  output logic       cal_fail,
  output logic       ref_missing
);

  localparam logic [1:0] CONTROL     = 2'd0;
  localparam logic [1:0] MANUAL_BAND = 2'd1;
  localparam logic [1:0] STATUS      = 2'd2;
  localparam logic [1:0] CONFIG      = 2'd3;

  logic [7:0] status;

  assign status = {phase, band, ref_missing, cal_fail, locked};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      manual      <= 1'b0;
      manual_band <= 3'd3;
      restart     <= 1'b0;
      bias_settle <= 4'd1;
      cal_fail    <= 1'b0;
      ref_missing <= 1'b0;
      bus_rdata   <= '0;
    end else begin
      restart <= 1'b0;

      if (bus_write)
        case (bus_addr)
          CONTROL: begin
            enable  <= bus_wdata[0];
            manual  <= bus_wdata[1];
            restart <= bus_wdata[2];
          end
          MANUAL_BAND: manual_band <= bus_wdata[2:0];
          CONFIG:      bias_settle <= bus_wdata[3:0];
          default: ;
        endcase

      // sticky flags, a new event wins over the clear
      if (cal_fail_set)
        cal_fail <= 1'b1;
      else if (bus_write && bus_addr == STATUS && bus_wdata[1])
        cal_fail <= 1'b0;

      if (ref_lost)
        ref_missing <= 1'b1;
      else if (bus_read && bus_addr == STATUS)
        ref_missing <= 1'b0;

      if (bus_read)
        case (bus_addr)
          CONTROL:     bus_rdata <= {6'd0, manual, enable};
          MANUAL_BAND: bus_rdata <= {5'd0, manual_band};
          STATUS:      bus_rdata <= status;
          CONFIG:      bus_rdata <= {4'd0, bias_settle};
        endcase
    end

endmodule
