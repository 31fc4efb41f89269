// Sixteen lanes of logic and model that share one forwarded clock and its phase select.
module rocpet_bundle #(
  parameter int LANES = 16
) (
  input  logic                ck1,
  input  logic                ck2q,
  input  logic                rck2,
  input  logic [LANES-1:0]    rst_n,
  input  logic [LANES-1:0]    psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [7:0]          paddr,
  input  logic [31:0]         pwdata,
  output logic [LANES*32-1:0] prdata,
  output logic [LANES-1:0]    pready,
  output logic [LANES-1:0]    pslverr,
  output logic [LANES*16-1:0] rx_word,
  output logic [LANES-1:0]    rx_valid,
  output logic [LANES*6-1:0]  zpu,
  output logic [LANES*6-1:0]  zpd,
  output logic [LANES*4-1:0]  pe1,
  output logic [LANES*3-1:0]  pe2,
  output logic [LANES*3-1:0]  pe3,
  output logic [LANES*3-1:0]  phsel,
  output logic [LANES*3-1:0]  fine,
  output logic [LANES-1:0]    link_up,
  output logic [2:0]          bundle_phsel
);

  // SHARED CLOCK PHASE
  // One clk_phmux serves the forwarded clock of the whole bundle, and lane 0's logic drives it.
  // The phsel outputs of the other lanes reach no block.
  assign bundle_phsel = phsel[2:0];

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [7:0] hw_next;
    logic [7:0] rd;
    logic       zq_en;
    logic       zq_sel;
    logic       zq_swap;
    logic       zq_strobe;
    logic       zq_cmp;

    rocpet_logic logic_block (
      .ck1, .ck2q, .rck2,
      .rst_n    (rst_n[lane]),
      .psel     (psel[lane]),
      .penable, .pwrite, .paddr, .pwdata,
      .prdata   (prdata[lane*32 +: 32]),
      .pready   (pready[lane]),
      .pslverr  (pslverr[lane]),
      .tx_word  (16'd0),
      .hw_next,
      .rd,
      .rx_word  (rx_word[lane*16 +: 16]),
      .rx_valid (rx_valid[lane]),
      .zpu      (zpu[lane*6 +: 6]),
      .zpd      (zpd[lane*6 +: 6]),
      .pe1      (pe1[lane*4 +: 4]),
      .pe2      (pe2[lane*3 +: 3]),
      .pe3      (pe3[lane*3 +: 3]),
      .phsel    (phsel[lane*3 +: 3]),
      .fine     (fine[lane*3 +: 3]),
      .zq_en, .zq_sel, .zq_swap, .zq_strobe, .zq_cmp,
      .link_up  (link_up[lane])
    );

    // The lane's fine code steers its own receive-side copy of clk_finedly.
    rocpet_model model (
      .ck2q, .rck2, .hw_next, .rd,
      .zpu      (zpu[lane*6 +: 6]),
      .zpd      (zpd[lane*6 +: 6]),
      .pe1      (pe1[lane*4 +: 4]),
      .pe2      (pe2[lane*3 +: 3]),
      .pe3      (pe3[lane*3 +: 3]),
      .phsel    (bundle_phsel),
      .fine     (fine[lane*3 +: 3]),
      .zq_en, .zq_sel, .zq_swap, .zq_strobe, .zq_cmp
    );
  end

endmodule
