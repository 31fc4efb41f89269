// The lane's logic closed around the real-number model, as the Verilator harness drives it.
module rocpet_top (
  input  logic        ck1,
  input  logic        ck2q,
  input  logic        rck2,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic [15:0] tx_word,
  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic [7:0]  hw_next,
  output logic [7:0]  rd,
  output logic [5:0]  zpu,
  output logic [5:0]  zpd,
  output logic [3:0]  pe1,
  output logic [2:0]  pe2,
  output logic [2:0]  pe3,
  output logic [2:0]  phsel,
  output logic [2:0]  fine,
  output logic        zq_en,
  output logic        zq_sel,
  output logic        zq_swap,
  output logic        zq_strobe,
  output logic        zq_cmp,
  output logic        link_up
);

  rocpet_logic logic_block (
    .ck1, .ck2q, .rck2, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .tx_word, .hw_next, .rd, .rx_word, .rx_valid,
    .zpu, .zpd, .pe1, .pe2, .pe3, .phsel, .fine,
    .zq_en, .zq_sel, .zq_swap, .zq_strobe, .zq_cmp,
    .link_up
  );

  rocpet_model model (
    .ck2q, .rck2, .hw_next, .rd,
    .zpu, .zpd, .pe1, .pe2, .pe3, .phsel, .fine,
    .zq_en, .zq_sel, .zq_swap, .zq_strobe, .zq_cmp
  );

endmodule
