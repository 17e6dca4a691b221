// Test-mode sequencer that steps the tester channel and the DAC code on tck.
`timescale 1ns / 1ps

module segref_ctrl (
    input  logic       tck,
    input  logic       rst_n,
    input  logic       test,
    input  logic [5:0] code_in,
    output logic [5:0] CODE,
    output logic [3:0] EN
);

  localparam logic [3:0] LAST_STEP = 4'd11;
  localparam logic [5:0] FULL_SCALE = 6'd63;

  logic       clear_n;          // low in reset and out of test mode
  logic [3:0] step;
  logic [3:0] next_step;
  logic [3:0] next_enable;
  logic [5:0] next_code;
  logic [5:0] sequence_code;
  logic [3:0] enable;

  // ASYNCHRONOUS CLEAR
  // A low test clears the state as rst_n does. A sequence dropped by test
  // then restarts at step 0, whether or not tck ran in the meantime.
  assign clear_n = rst_n & test;

  // STEP TABLE
  // The tester capacitor holds the pin through each 0000 step, and a core
  // channel opens only onto a pin already near its node: VREF after VOUT at
  // code 63, VBE8 after VOUT at code 0, VBE1 after VBE8. A pin far from a core
  // node would pull the core's loop toward collapse through the channel.
  always_comb begin
    next_step = (step >= LAST_STEP) ? 4'd0 : step + 4'd1;
    case (next_step)
      4'd1:    begin next_enable = 4'b1000; next_code = FULL_SCALE; end
      4'd3:    begin next_enable = 4'b0100; next_code = FULL_SCALE; end
      4'd4:    begin next_enable = 4'b0000; next_code = 6'd42;      end
      4'd5:    begin next_enable = 4'b1000; next_code = 6'd42;      end
      4'd6:    begin next_enable = 4'b1000; next_code = 6'd21;      end
      4'd7:    begin next_enable = 4'b1000; next_code = 6'd0;       end
      4'd9:    begin next_enable = 4'b0010; next_code = 6'd0;       end
      4'd11:   begin next_enable = 4'b0001; next_code = 6'd0;       end
      4'd8,
      4'd10:   begin next_enable = 4'b0000; next_code = 6'd0;       end
      default: begin next_enable = 4'b0000; next_code = FULL_SCALE; end
    endcase
  end

  // STATE AND OUTPUT REGISTERS
  // EN is taken from flops rather than decoded from step, so it changes at
  // most one bit an edge and a decode glitch can never close two channels.
  always_ff @(posedge tck or negedge clear_n) begin
    if (!clear_n) begin
      step          <= 4'd0;
      enable        <= 4'b0000;
      sequence_code <= FULL_SCALE;
    end else begin
      step          <= next_step;
      enable        <= next_enable;
      sequence_code <= next_code;
    end
  end

  // OUTPUTS
  // Gate EN with test as well. It then opens through one gate when test
  // falls, and it is defined in simulation before the flops see a clear.
  assign EN   = enable & {4{test}};
  assign CODE = test ? sequence_code : code_in;

endmodule
