`timescale 1ps/1fs
// Drives the ring model's codes, one named sequence a run (+sequence=NAME)
module ring_driver;
  import model_pkg::*;

  logic [3:0] band = 4'd8;
  logic [7:0] fine = 8'd128;
  logic       start = 1'b0;
  logic       clock;
  real        frequency_mhz;
  real        cell_delay_ps;

  ring ring (.band, .fine, .start, .clock, .frequency_mhz, .cell_delay_ps);

  string sequence_name;

  initial begin
    load();
    if (!$value$plusargs("sequence=%s", sequence_name))
      $fatal(1, "no +sequence=NAME given");
    #10ns;

    case (sequence_name)
      // every band at both ends of the fine range, with a start pulse
      "codes_legal": begin
        for (int code = 0; code < BANDS; code++) begin
          band = 4'(code);
          fine = 8'd0;
          #20ns;
          fine = 8'd255;
          #20ns;
        end
        start = 1'b1;
        #5ns;
        start = 1'b0;
        band = 4'd0;
        fine = 8'd0;
        #40ns;
      end

      // a table entry five times the highest, as a broken fill would give
      "frequency_above_table": begin
        ring_code_mhz[3 * 256 + 40] = 5 * ring_highest_mhz;
        band = 4'd3;
        fine = 8'd40;
        #40ns;
      end
      "frequency_below_table": begin
        ring_code_mhz[12 * 256 + 200] = 0.2 * ring_lowest_mhz;
        band = 4'd12;
        fine = 8'd200;
        #40ns;
      end

      // a table that declares fine codes only up to 200
      "fine_above_declared": begin
        ring_fine_codes[ring_fine_codes.size() - 1] = 200;
        fine = 8'd199;
        #20ns;
        fine = 8'd201;
        #20ns;
      end

      // the ring moved from its table to the second one and held there
      "drift": begin
        for (int step = 0; step <= 4; step++) begin
          ring_drift_weight = 0.25 * step;
          #40ns;
          $display("weight %.2f table %.6f ring %.6f", ring_drift_weight, table_mhz(8, 128), frequency_mhz);
        end
        $display("range %.6f %.6f", ring_lowest_mhz, ring_highest_mhz);
      end

      default: $fatal(1, "unknown sequence '%s'", sequence_name);
    endcase
    $display("done");
    $finish;
  end

endmodule
