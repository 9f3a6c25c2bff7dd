// sc_apb_regs.sv - the register block, an APB slave on the reference clock (map in the
// datasheet's register map). No wait states (pready = 1); pslverr on an address that is not one
// of the four words. Writes take effect on the access phase's edge.
//   0x0 CTRL   [0] pd  [1] bypass  [2] band_ovr_en  [3] auto_restart (1 at reset)
//              [4] restart (write 1: restart the start-up sequence; reads 0)
//   0x4 NDIV   [4:0] N, 20 at reset; a write outside 10 to 20 is ignored and sets n_err
//   0x8 BAND   write [3:0]: the override band; read [3:0] the band in use,
//              [15:8] the count the last search read on it (0 when the override set it)
//   0xC STATUS [0] lock  [1] lol (W1C)  [2] cal_done  [3] cal_fail  [4] n_err (W1C)
// restart_req (one cycle): a write to NDIV (in range), a write to BAND with band_ovr_en set, a
// CTRL write that sets restart or changes band_ovr_en.
`timescale 1ns / 1ps
module sc_apb_regs #(
  parameter logic [4:0] N_RESET = 5'd20,
  parameter logic [4:0] N_MIN   = 5'd10,
  parameter logic [4:0] N_MAX   = 5'd20
) (
  input  logic        clk,         // reference
  input  logic        rst_n,
  input  logic        psel, penable, pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr,
  // status from the sequencer and lock detector
  input  logic        lock, cal_done, cal_fail,
  input  logic [3:0]  band_in_use,
  input  logic [7:0]  band_count,
  input  logic        lol_set,     // one cycle: loss of lock in closed loop
  // control
  output logic        reg_pd, reg_bypass, reg_ovr_en, reg_auto_restart,
  output logic [4:0]  reg_n,
  output logic [3:0]  reg_band,
  output logic        restart_req,
  output logic        lol
);
  localparam logic [3:0] A_CTRL = 4'h0, A_NDIV = 4'h4, A_BAND = 4'h8, A_STATUS = 4'hC;

  logic mapped, wr, rd, n_ok, n_err;
  assign mapped  = (paddr[1:0] == 2'b00);  // 0x0, 0x4, 0x8, 0xC
  // rst_n gates the bus outputs: prdata and pslverr are 0 in reset whatever the bus carries
  assign wr      = psel && penable && pwrite && mapped;
  assign rd      = rst_n && psel && !pwrite && mapped;
  assign pready  = 1'b1;
  assign pslverr = rst_n && psel && penable && !mapped;
  assign n_ok    = (pwdata >= 32'(N_MIN)) && (pwdata <= 32'(N_MAX));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reg_pd           <= 1'b0;
      reg_bypass       <= 1'b0;
      reg_ovr_en       <= 1'b0;
      reg_auto_restart <= 1'b1;
      reg_n            <= N_RESET;
      reg_band         <= 4'd0;
      restart_req      <= 1'b0;
      lol              <= 1'b0;
      n_err            <= 1'b0;
    end else begin
      restart_req <= 1'b0;
      if (wr) begin
        case (paddr)
          A_CTRL: begin
            reg_pd           <= pwdata[0];
            reg_bypass       <= pwdata[1];
            reg_ovr_en       <= pwdata[2];
            reg_auto_restart <= pwdata[3];
            restart_req      <= pwdata[4] || (pwdata[2] != reg_ovr_en);
          end
          A_NDIV: begin
            if (n_ok) begin
              reg_n       <= pwdata[4:0];
              restart_req <= 1'b1;
            end
          end
          A_BAND: begin
            reg_band    <= pwdata[3:0];
            restart_req <= reg_ovr_en;
          end
          default: ;  // STATUS: W1C below
        endcase
      end
      // sticky flags: a set wins over a clear in the same cycle
      if (lol_set) lol <= 1'b1;
      else if (wr && paddr == A_STATUS && pwdata[1]) lol <= 1'b0;
      if (wr && paddr == A_NDIV && !n_ok) n_err <= 1'b1;
      else if (wr && paddr == A_STATUS && pwdata[4]) n_err <= 1'b0;
    end

  always_comb begin
    prdata = '0;
    if (rd)
      case (paddr)
        A_CTRL:   prdata[3:0]  = {reg_auto_restart, reg_ovr_en, reg_bypass, reg_pd};
        A_NDIV:   prdata[4:0]  = reg_n;
        A_BAND:   prdata[15:0] = {band_count, 4'd0, band_in_use};
        A_STATUS: prdata[4:0]  = {n_err, cal_fail, cal_done, lol, lock};
        default:  prdata       = '0;
      endcase
  end
endmodule
