// Transmit word to half-word stage, low half first.
module ser16to8 (
  input  logic        ck1,
  input  logic        ck1_rst_n,
  input  logic [15:0] word,       // taken on every ck1 edge
  input  logic        ck2q,
  input  logic        ck2q_rst_n,
  output logic [7:0]  hw_next
);

  // PING-PONG ON CK1
  // Each buffer holds its word for two ck1 periods, so ck2q can read both halves
  // well inside that window whatever its phase to ck1.
  logic [15:0] buffer_a;
  logic [15:0] buffer_b;
  logic        write_b;
  logic        started;

  always_ff @(posedge ck1 or negedge ck1_rst_n) begin
    if (!ck1_rst_n) begin
      buffer_a <= '0;
      buffer_b <= '0;
      write_b  <= 1'b0;
      started  <= 1'b0;
    end else begin
      write_b <= ~write_b;
      started <= 1'b1;
      if (write_b)
        buffer_b <= word;
      else
        buffer_a <= word;
    end
  end

  // READ ON CK2Q
  // The reader starts five ck2q edges after it first sees the first write. Whether
  // that first sample falls on the ck2q edge just after the ck1 edge or on the one
  // after, both reads of a buffer then land between its writes with at least a
  // quarter of a ck1 period to spare. The first flops of the chain synchronise.
  logic [4:0] start_chain;
  logic [1:0] slot;               // a low, a high, b low, b high

  always_ff @(posedge ck2q or negedge ck2q_rst_n) begin
    if (!ck2q_rst_n) begin
      start_chain <= '0;
      slot        <= '0;
      hw_next     <= '0;
    end else begin
      start_chain <= {start_chain[3:0], started};
      if (start_chain[4]) begin
        slot <= slot + 2'd1;
        case (slot)
          2'd0:    hw_next <= buffer_a[7:0];
          2'd1:    hw_next <= buffer_a[15:8];
          2'd2:    hw_next <= buffer_b[7:0];
          default: hw_next <= buffer_b[15:8];
        endcase
      end
    end
  end

endmodule
