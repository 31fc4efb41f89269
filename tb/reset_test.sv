// Reset test of rocpet_logic: every output bit must be known in reset and after release.
`timescale 1ps/1ps
module reset_test;

  // CLOCKS
  logic ck1  = 1'b0;
  logic ck2q = 1'b0;
  logic rck2 = 1'b0;

  always #500 ck1 = ~ck1;
  initial begin
    #125;
    forever #250 ck2q = ~ck2q;
  end
  initial begin
    #60;
    forever #250 rck2 = ~rck2;
  end

  // INPUTS
  logic        rst_n   = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h04;
  logic [31:0] pwdata  = 32'h0000_0000;
  logic [15:0] tx_word = 16'hA5C3;
  logic [7:0]  rd      = 8'h5A;
  logic        zq_cmp  = 1'b0;

  always @(posedge rck2) rd <= {rd[6:0], rd[7] ^ rd[5]};

  // OUTPUTS
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [7:0]  hw_next;
  logic [15:0] rx_word;
  logic        rx_valid;
  logic [5:0]  zpu;
  logic [5:0]  zpd;
  logic [3:0]  pe1;
  logic [2:0]  pe2;
  logic [2:0]  pe3;
  logic [2:0]  phsel;
  logic [2:0]  fine;
  logic        zq_en;
  logic        zq_sel;
  logic        zq_swap;
  logic        zq_strobe;
  logic        link_up;

  rocpet_logic dut (.*);

  // COUNT
  function automatic int unknown_bits(input logic [31:0] value, input int width);
    int n;
    n = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        n++;
    return n;
  endfunction

  int total;

  task automatic count(input string phase);
    int previous;
    previous = total;
    total += unknown_bits(prdata, 32);
    total += unknown_bits({31'd0, pready}, 1);
    total += unknown_bits({31'd0, pslverr}, 1);
    total += unknown_bits({24'd0, hw_next}, 8);
    total += unknown_bits({16'd0, rx_word}, 16);
    total += unknown_bits({31'd0, rx_valid}, 1);
    total += unknown_bits({26'd0, zpu}, 6);
    total += unknown_bits({26'd0, zpd}, 6);
    total += unknown_bits({28'd0, pe1}, 4);
    total += unknown_bits({29'd0, pe2}, 3);
    total += unknown_bits({29'd0, pe3}, 3);
    total += unknown_bits({29'd0, phsel}, 3);
    total += unknown_bits({29'd0, fine}, 3);
    total += unknown_bits({31'd0, zq_en}, 1);
    total += unknown_bits({31'd0, zq_sel}, 1);
    total += unknown_bits({31'd0, zq_swap}, 1);
    total += unknown_bits({31'd0, zq_strobe}, 1);
    total += unknown_bits({31'd0, link_up}, 1);
    $display("unknown output bits %s: %0d", phase, total - previous);
  endtask

  // SEQUENCE
  initial begin
    total = 0;
    repeat (4) @(posedge ck1);
    #100 count("in reset");
    rst_n = 1'b1;
    repeat (8) @(posedge ck1);
    #100 count("after release");
    $display("reset_unknowns = %0d", total);
    if (total != 0)
      $fatal(1, "outputs of rocpet_logic are unknown in or after reset");
    $finish;
  end

endmodule
