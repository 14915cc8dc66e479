// Runs the stage model through the gain bench's levels or a coherent sine, with the benches' clocks.
`timescale 1ns / 1fs

module model_tb #(
    parameter real CRATIO = 0.0
) ();

  localparam real PERIOD = 40.0;             // ns
  localparam real START  = 10.0;             // ns into the first cycle at time zero, as in the decks
  localparam real UPDATE = 0.025;            // ns between input points of a sine
  localparam real DUMP   = 0.05;             // ns between rows of the level waveform

  logic       phi1e = 1'b1;
  logic       phi2 = 1'b0;
  real        vinp = 0.9;
  real        vinm = 0.9;
  logic [4:0] trim = 5'd16;
  logic       dhi, dlo, cmp;
  real        vod;

  stage_model #(
      .CRATIO(CRATIO),
`include "stage_parameters.svh"
  ) dut (
      .phi1e(phi1e), .phi2(phi2), .vinp(vinp), .vinm(vinm), .cal(1'b0), .hold(1'b0), .round(1'b1),
      .trim(trim), .dhi(dhi), .dlo(dlo), .cmp(cmp), .vod(vod)
  );

  string mode, path;
  int    file, cycles, length, tone_bin, warm;
  real   amplitude;

  // CLOCKS
  // 50 % points of the decks' edges: phi1e falls at 18.55 ns and rises at 0.45 ns, phi2 is high
  // from 20.55 to 39.05 ns
  initial begin
    #(18.55 - START);
    forever begin
      phi1e = 1'b0;
      #2.0 phi2 = 1'b1;
      #18.5 phi2 = 1'b0;
      #1.4 phi1e = 1'b1;
      #18.1;
    end
  end

  // GAIN BENCH LEVELS
  // the differential inputs of the gain bench, each from 15 ns before the end of the cycle ahead
  // of its own, over its 352 ns
  real levels [0:8] = '{-0.78, -0.5, -0.25, -0.17, 0.0, 0.17, 0.25, 0.5, 0.78};

  task automatic run_levels();
    fork
      begin
        for (int index = 0; index < 9; index++) begin
          vinp = 0.9 + levels[index] / 2;
          vinm = 0.9 - levels[index] / 2;
          #((index == 0) ? PERIOD - 15.0 : PERIOD);
        end
      end
      begin
        while ($realtime < 352.0) begin
          $fdisplay(file, "%.6e %.9e %.6e %.3f %.6e %.9e %.6e %.9e %.6e %.3f %.6e %.3f",
                    $realtime * 1e-9, vod, $realtime * 1e-9, phi2 ? 1.8 : 0.0,
                    $realtime * 1e-9, vinp - vinm, $realtime * 1e-9, dut.VREF,
                    $realtime * 1e-9, dhi ? 1.8 : 0.0, $realtime * 1e-9, dlo ? 1.8 : 0.0);
          #(DUMP);
        end
      end
    join
  endtask

  // COHERENT SINE
  // tone_bin cycles in length conversions; each line holds d and the residue that the next stage
  // samples at the phi2e fall (38.55 ns), after warm conversions
  task automatic run_tone();
    real frequency, phase, t;
    int  written;
    frequency = tone_bin / (length * PERIOD);
    phase = 0.3;
    written = 0;
    fork
      begin
        forever begin
          t = $realtime;
          vinp = 0.9 + amplitude / 2 * $sin(2.0 * 3.14159265358979 * frequency * t + phase);
          vinm = 0.9 - amplitude / 2 * $sin(2.0 * 3.14159265358979 * frequency * t + phase);
          #(UPDATE);
        end
      end
      begin
        #(38.55 - START);
        for (int conversion = 0; conversion < warm + length; conversion++) begin
          if (conversion >= warm) begin
            $fdisplay(file, "%0d %.9e", dhi ? 1 : (dlo ? -1 : 0), vod);
            written++;
          end
          #(PERIOD);
        end
      end
    join_any
    disable fork;
    if (written != length) $fatal(1, "model_tb: %0d conversions written, %0d wanted", written, length);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", path))
      $fatal(1, "model_tb: +mode and +out are needed");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    if (mode == "levels") begin
      run_levels();
    end else if (mode == "tone") begin
      if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("bin=%d", tone_bin)
          || !$value$plusargs("length=%d", length) || !$value$plusargs("warm=%d", warm))
        $fatal(1, "model_tb: a tone needs +amplitude, +bin, +length and +warm");
      run_tone();
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end
    $fclose(file);
    $display("model_tb: done");
    $finish;
  end

endmodule
