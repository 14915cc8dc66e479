`timescale 1ns / 1ps

module trim_sar_tb;

  localparam int FINE = 64;          // offset steps per trim LSB
  localparam int CYCLE_LIMIT = 40;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic [4:0] trim;
  logic       cal, hold, round, done;

  int passed = 0;
  int failed = 0;
  int offset;                        // virtual OTA offset in 1/FINE LSB
  int integral;

  trim_sar dut (.*);

  // CLOCK AND STROBE
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #18.5 clk = 1'b0;
      #20.0 strobe();
      #1.5;
    end
  end

  // COMPARATOR MODEL
  // The OTA integrates while hold is low and is reset otherwise, so a strobe
  // that does not close an integration reads 0.
  task automatic strobe();
    int error;
    error = offset - FINE * trim + (round ? FINE / 2 : 0);
    integral = hold ? 0 : integral + error;
    cmp <= integral > 0;
  endtask

  // CHECKS
  // Icarus 13 gives a wrong $isunknown on some concatenations, so the
  // reduction XOR is used to find X and Z instead.
  function automatic bit unknown();
    return ^{trim, cal, hold, round, done} === 1'bx;
  endfunction

  function automatic void check(bit ok, string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endfunction

  function automatic int expected_code(int value);
    int code = 0;
    for (int c = 1; c < 32; c++)
      if (value - FINE * c + FINE / 2 > 0) code = c;
    return code;
  endfunction

  // SEARCH
  task automatic search(int value, string name);
    int  cycles = 0;
    int  trials = 0;
    int  run = 0;
    bit  trials_ok = 1;
    bit  levels_ok = 1;
    int  expected;

    expected = expected_code(value);
    offset = value;
    integral = 0;
    rst_n = 1'b0;
    @(posedge clk);
    #1;
    check(trim === 5'b10000 && cal === 1'b1 && hold === 1'b1 && round === 1'b1
          && done === 1'b0, {name, ": outputs in reset"});

    @(negedge clk) rst_n = 1'b1;
    while (!done && cycles < CYCLE_LIMIT + 5) begin
      @(posedge clk);
      cycles++;
      #1;
      if (unknown() || (!done && !(cal && round))) levels_ok = 0;
      if (!hold && !done) run++;
      else if (run > 0) begin
        if (run != 4) trials_ok = 0;
        trials++;
        run = 0;
      end
    end

    check(levels_ok, {name, ": no X, cal and round high until done"});
    check(trials_ok && trials == 5, {name, ": five trials of 4 integrating cycles"});
    check(cycles <= CYCLE_LIMIT, $sformatf("%s: done at cycle %0d", name, cycles));
    check(trim === expected, $sformatf("%s: code %0d, expected %0d", name, trim, expected));

    repeat (3) @(posedge clk);
    #1;
    check(done === 1'b1 && cal === 1'b0 && hold === 1'b0 && round === 1'b0
          && trim === expected, {name, ": state held after done"});
    $display("%s: offset %0d/%0d LSB, code %0d, done at cycle %0d", name, value, FINE,
             trim, cycles);
  endtask

  // CASES
  initial begin
    #0.2 rst_n = 1'b0;
    #0.1 check(!unknown(), "no X in reset before the first clock");

    search(-5 * FINE, "target 0");
    search(40 * FINE, "target 31");
    search(13 * FINE + FINE / 4, "target 13");
    search(12 * FINE + FINE / 2 + 1, "boundary above");
    search(12 * FINE + FINE / 2 - 1, "boundary below");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1);
    $finish;
  end

endmodule
