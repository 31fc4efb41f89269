// Receive half-word to word stage with a bit slip.
module des8to16 (
  input  logic        rck2,
  input  logic        rst_n,
  input  logic [7:0]  rd,         // rd[0] arrived first
  input  logic [3:0]  slip,       // static while the checker is idle
  output logic [15:0] word,
  output logic        valid
);

  logic [31:0] history;           // bit 0 arrived first
  logic        phase;

  always_ff @(posedge rck2 or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      phase   <= 1'b0;
      word    <= '0;
      valid   <= 1'b0;
    end else begin
      history <= {rd, history[31:8]};
      phase   <= ~phase;
      valid   <= phase;
      if (phase)
        word <= history[{1'b0, slip} +: 16];
    end
  end

endmodule
