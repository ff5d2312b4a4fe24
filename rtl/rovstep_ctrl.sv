// Latched serial control of the rovstep driver bank. A frame of eight bits is
// shifted in on sdi at rising sclk, most significant bit first, and leaves on sdo
// a frame later, so the macros of a beamformer chip can share one daisy chain. A
// rising le copies the frame into the output latch, so every macro on the chain
// changes code on the same edge; rst_n low clears the frame and latches power-down.
module rovstep_ctrl (
    input  logic sclk,
    input  logic sdi,
    input  logic le,
    output logic sdo,
    input  logic rst_n,
    input  logic mode,
    input  logic d0,
    input  logic d1,
    input  logic d2,
    input  logic d3,
    input  logic pd,
    output logic bank_d0,
    output logic bank_d1,
    output logic bank_d2,
    output logic bank_d3,
    output logic bank_pd
);

  // frame: code d3..d0, power-down, three reserved bits
  localparam int unsigned FrameBits = 8;
  localparam int unsigned PdBit = 3;

  logic [FrameBits-1:0] frame;
  logic [3:0] code_latched;
  logic pd_latched;

  // shift register
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) frame <= '0;
    else frame <= {frame[FrameBits-2:0], sdi};
  end

  // We launch sdo on the falling edge so the next macro gets half a period of hold.
  always_ff @(negedge sclk or negedge rst_n) begin
    if (!rst_n) sdo <= 1'b0;
    else sdo <= frame[FrameBits-1];
  end

  // output latch
  always_ff @(posedge le or negedge rst_n) begin
    if (!rst_n) begin
      code_latched <= '0;
      pd_latched   <= 1'b1;
    end else begin
      code_latched <= frame[FrameBits-1:FrameBits-4];
      pd_latched   <= frame[PdBit];
    end
  end

  // mode select, the pd pin overrides both
  assign {bank_d3, bank_d2, bank_d1, bank_d0} = mode ? code_latched : {d3, d2, d1, d0};
  assign bank_pd = pd | (mode & pd_latched);

endmodule
