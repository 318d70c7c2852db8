`timescale 1ns / 1ps

// ESTRAB calibration search testbench

module estrab_cal_tb;

  localparam int Period = 1000;
  localparam real StepMv = 0.5;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cmp = 1'b0;
  logic cal;
  logic follow;
  logic strobe;
  logic [5:0] trim;
  logic done;

  real offset_mv = 0.0;
  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int abort_cycles[6] = '{1, 2, 16, 17, 40, 96};

  estrab_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .cmp(cmp),
      .cal(cal),
      .follow(follow),
      .strobe(strobe),
      .trim(trim),
      .done(done)
  );

  always #(Period / 2) clk = ~clk;

  // Buffer and latch: OUT sits above VMID when the offset plus the trim, less the
  // CAL half step, is positive, and the latch holds its answer until the next strobe
  always @(posedge strobe) begin
    #2 cmp = offset_mv + ($itor(trim) - 32.5) * StepMv > 0.0;
  end

  // Test outputs for X and Z by reduction, because Icarus reports $isunknown of a
  // concatenation as true even when every bit is known
  function automatic bit known(input logic [9:0] value);
    return (^value) !== 1'bx;
  endfunction

  // Watch for unknown outputs once reset has been applied
  always @(negedge clk) begin
    if (!known({cal, follow, strobe, trim, done})) unknown_outputs++;
  end

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  function automatic int ideal_code(input real offset);
    int code = 0;
    for (int c = 1; c < 64; c++) begin
      if (offset + ($itor(c) - 32.5) * StepMv < 0.0) code = c;
    end
    return code;
  endfunction

  function automatic string expected_edges(input int first, input int step, input int count);
    string text = "";
    for (int n = 0; n < count; n++) text = {text, $sformatf(" %0d", first + n * step)};
    return text;
  endfunction

  // Raise EN on a falling edge and follow the outputs for a given number of cycles,
  // recording the cycle of every edge; cycle 0 is the first rising edge with EN high
  task automatic run(input real offset, input int cycles, output string follow_up,
                     output string follow_down, output string strobe_up,
                     output string strobe_down, output string cal_up, output string cal_down,
                     output string done_up, output int code_at_start);
    logic follow_old, strobe_old, cal_old, done_old;
    follow_up = "";
    follow_down = "";
    strobe_up = "";
    strobe_down = "";
    cal_up = "";
    cal_down = "";
    done_up = "";
    offset_mv = offset;
    @(negedge clk);
    en = 1'b1;
    follow_old = follow;
    strobe_old = strobe;
    cal_old = cal;
    done_old = done;
    code_at_start = -1;
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      if (n == 0) code_at_start = int'(trim);
      if (follow && !follow_old) follow_up = {follow_up, $sformatf(" %0d", n)};
      if (!follow && follow_old) follow_down = {follow_down, $sformatf(" %0d", n)};
      if (strobe && !strobe_old) strobe_up = {strobe_up, $sformatf(" %0d", n)};
      if (!strobe && strobe_old) strobe_down = {strobe_down, $sformatf(" %0d", n)};
      if (cal && !cal_old) cal_up = {cal_up, $sformatf(" %0d", n)};
      if (!cal && cal_old) cal_down = {cal_down, $sformatf(" %0d", n)};
      if (done && !done_old) done_up = {done_up, $sformatf(" %0d", n)};
      follow_old = follow;
      strobe_old = strobe;
      cal_old = cal;
      done_old = done;
    end
  endtask

  // Run one whole calibration and check the code and the schedule
  task automatic calibrate(input real offset);
    string follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down, done_up;
    int code_at_start;
    int expected;
    string name;
    expected = ideal_code(offset);
    name = $sformatf("offset %0.3f mV", offset);
    run(offset, 100, follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down, done_up,
        code_at_start);
    check(code_at_start == 32, {name, ": code 32 at cycle 0"});
    check(done && int'(trim) == expected,
          $sformatf("%s: code %0d, ideal %0d", name, trim, expected));
    check(done_up == " 97", {name, ": DONE at cycle", done_up});
    if (offset > -15.25 && offset < 15.75) begin
      check(offset + ($itor(trim) - 32.0) * StepMv <= 0.25 + 1e-9 &&
                offset + ($itor(trim) - 32.0) * StepMv >= -0.25 - 1e-9,
            $sformatf("%s: residual %0.3f mV", name, offset + ($itor(trim) - 32.0) * StepMv));
    end
    check(follow_up == expected_edges(0, 16, 6), {name, ": FOLLOW rises at", follow_up});
    check(follow_down == expected_edges(2, 16, 6), {name, ": FOLLOW falls at", follow_down});
    check(strobe_up == expected_edges(16, 16, 6), {name, ": STROBE rises at", strobe_up});
    check(strobe_down == expected_edges(17, 16, 6), {name, ": STROBE falls at", strobe_down});
    check(cal_up == " 0" && cal_down == " 97", {name, ": CAL high from", cal_up, " to", cal_down});
  endtask

  // Drop EN on a falling edge and check that the next rising edge clears everything
  task automatic disable_and_check(input string name);
    @(negedge clk);
    en = 1'b0;
    @(negedge clk);
    check(!cal && !follow && !strobe && !done && trim == 6'd32,
          {name, ": EN low clears CAL, FOLLOW, STROBE, DONE and the code"});
    repeat (2) @(negedge clk);
  endtask

  initial begin
    string follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down, done_up;
    int code_at_start;
    real offset;

    // Reset with unknown inputs
    en = 1'bx;
    cmp = 1'bx;
    repeat (3) @(negedge clk);
    check(known({cal, follow, strobe, trim, done}), "outputs known in reset");
    check(!cal && !follow && !strobe && !done && trim == 6'd32, "reset levels");
    en = 1'b0;
    cmp = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check(known({cal, follow, strobe, trim, done}), "outputs known after reset");

    // Offsets on both sides of every code boundary
    for (int c = 1; c < 64; c++) begin
      offset = (32.5 - $itor(c)) * StepMv;
      calibrate(offset - 0.01);
      disable_and_check($sformatf("boundary %0d", c));
      calibrate(offset + 0.01);
      disable_and_check($sformatf("boundary %0d", c));
    end

    // Ends of the range and beyond
    calibrate(0.0);
    disable_and_check("zero");
    calibrate(16.0);
    disable_and_check("above range");
    calibrate(-16.0);
    disable_and_check("below range");
    calibrate(40.0);
    disable_and_check("far above range");
    calibrate(-40.0);
    disable_and_check("far below range");

    // Aborted enables, then a clean restart
    foreach (abort_cycles[i]) begin
      run(-7.3, abort_cycles[i], follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down,
          done_up, code_at_start);
      disable_and_check($sformatf("EN falls after cycle %0d", abort_cycles[i]));
      calibrate(3.1);
      disable_and_check($sformatf("restart after EN fell at cycle %0d", abort_cycles[i]));
    end

    // Repeated enable: the code holds after DONE while EN stays high
    calibrate(-4.6);
    offset_mv = 9.9;
    begin
      logic [5:0] held;
      bit steady;
      held = trim;
      steady = 1'b1;
      repeat (40) begin
        @(negedge clk);
        if (trim != held || !done || cal || follow || strobe) steady = 1'b0;
      end
      check(steady, "code and DONE hold while EN stays high");
    end
    disable_and_check("repeated enable");
    calibrate(9.9);
    disable_and_check("second enable");
    calibrate(-12.2);

    // Reset in the middle of a calibration
    disable_and_check("before reset test");
    run(2.2, 30, follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down, done_up,
        code_at_start);
    #(Period / 4) rst_n = 1'b0;
    #(Period / 4);
    check(known({cal, follow, strobe, trim, done}) && !cal && !follow && !strobe &&
              !done && trim == 6'd32, "reset during calibration clears every output");
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    en = 1'b0;
    @(negedge clk);
    calibrate(2.2);

    check(unknown_outputs == 0, $sformatf("%0d unknown outputs seen after reset", unknown_outputs));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "estrab_cal_tb: %0d checks failed", failed);
    $finish;
  end

endmodule
