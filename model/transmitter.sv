`timescale 1ps/1fs
// Bench transmitter: NRZ bit edges with rate, sinusoidal and random jitter
module transmitter (
  input  logic [1:0] pattern,
  input  real        ui_ps,
  input  real        sj_uipp,
  input  real        sj_mhz,
  input  real        rj_ps,
  input  logic       inject_error,
  output logic       tx_bit
);
  import model_pkg::*;

  localparam int IDLE = 0;
  localparam int PRBS7 = 1;
  localparam int PRBS31 = 2;
  localparam int PREAMBLE = 3;
  localparam int LOOKAHEAD = 64;

  logic [6:0] prbs7_state = 7'h7F;
  logic [30:0] prbs31_state = 31'h7FFFFFFF;
  int preamble_count = 0;
  bit flip_next = 0;
  longint unsigned random_state;
  real nominal_ps;

  always @(posedge inject_error) flip_next = 1;

  function automatic logic next_bit();
    logic bit_out;
    case (pattern)
      PRBS7: begin
        bit_out = prbs7_state[6] ^ prbs7_state[5];
        prbs7_state = {prbs7_state[5:0], bit_out};
      end
      PRBS31: begin
        bit_out = prbs31_state[30] ^ prbs31_state[27];
        prbs31_state = {prbs31_state[29:0], bit_out};
      end
      PREAMBLE: begin
        bit_out = preamble_count < 2;
        preamble_count = (preamble_count + 1) % 4;
      end
      default: bit_out = tx_bit;
    endcase
    if (flip_next) begin
      bit_out = !bit_out;
      flip_next = 0;
    end
    return bit_out;
  endfunction

  function automatic real edge_offset_ps(real time_ps);
    real sinusoid = sj_uipp == 0 ? 0.0 : 0.5 * sj_uipp * ui_ps * $sin(6.283185307179586e-6 * sj_mhz * time_ps);
    return sinusoid + rj_ps * gauss(random_state);
  endfunction

  initial begin
    logic bit_value;
    real edge_ps;
    int run;

    random_state = seed_stream(1);
    tx_bit = 0;
    nominal_ps = 0;
    forever begin
      if (pattern == IDLE) begin
        wait (pattern != IDLE);
        nominal_ps = $realtime;
      end
      if (!(ui_ps > 1 && ui_ps < 1e6)) $fatal(1, "transmitter: ui_ps %g is out of range", ui_ps);
      if (!(sj_uipp >= 0 && sj_uipp < 20 && sj_mhz >= 0 && rj_ps >= 0 && rj_ps < 0.05 * ui_ps))
        $fatal(1, "transmitter: jitter out of range (sj %g UIpp at %g MHz, rj %g ps)", sj_uipp, sj_mhz, rj_ps);

      // find the next bit that differs, so only transitions cost an event
      run = 0;
      do begin
        nominal_ps += ui_ps;
        bit_value = next_bit();
        run++;
      end while (bit_value == tx_bit && run < LOOKAHEAD && pattern != IDLE);

      edge_ps = nominal_ps + edge_offset_ps(nominal_ps);
      if (edge_ps < $realtime) edge_ps = $realtime;
      #(edge_ps - $realtime) tx_bit = bit_value;
    end
  end

endmodule
