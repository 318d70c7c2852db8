`timescale 1ns / 1ps

// ESTRAB search logic bench

module logic_tb;

  localparam int Period = 1000;
  localparam int MaxCases = 1024;
  localparam int Bits = 6;
  localparam logic [5:0] MidCode = 6'd32;
  localparam int Fields = 19;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic cmp = 1'b0;
  logic cal;
  logic follow;
  logic strobe;
  logic [5:0] trim;
  logic done;

  // Cases written by the model
  string names[MaxCases];
  real offsets[MaxCases];
  real thresholds[MaxCases];
  real bands[MaxCases];
  logic [63:0] flips[MaxCases];
  real steps[MaxCases * Bits];
  real bounds[MaxCases];
  int codes[MaxCases];
  int tried[MaxCases * Bits];
  int count = 0;

  // Comparator state
  int active = 0;
  int trials[Bits];
  int trial_count = 0;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;
  int abort_cycles[8] = '{1, 2, 15, 16, 17, 40, 96, 97};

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

  // Residual at a trial code less the CAL half step, over the comparator's threshold,
  // summed in the model's order so that both round alike
  function automatic real margin(input int index, input logic [5:0] code);
    real trim_mv;
    trim_mv = 0.0;
    for (int bit_index = 0; bit_index < Bits; bit_index++) begin
      trim_mv += steps[index * Bits + bit_index] *
          ($itor(int'(code[bit_index])) - $itor(int'(MidCode[bit_index])));
    end
    return offsets[index] + trim_mv - steps[index * Bits] / 2.0 - thresholds[index];
  endfunction

  // OUT above VMID, answered wrongly where the case flips a code inside its noise band
  function automatic logic above(input int index, input logic [5:0] code);
    real residual;
    bit wrong;
    residual = margin(index, code);
    wrong = flips[index][code] && residual < bands[index] && residual > -bands[index];
    return !(residual < 0.0) ^ wrong;
  endfunction

  // Latch: decides a few ns after STROBE rises and holds CMP until the next strobe
  always @(posedge strobe) begin
    if (trial_count < Bits) trials[trial_count] = int'(trim);
    trial_count++;
    #2 cmp = above(active, trim);
  end

  // Test outputs for X and Z by reduction, because Icarus reports $isunknown of a
  // concatenation as true even when every bit is known
  function automatic bit known(input logic [9:0] value);
    return (^value) !== 1'bx;
  endfunction

  task automatic expect_known(input string where);
    if (!known({cal, follow, strobe, trim, done})) begin
      unknown_outputs++;
      $display("UNKNOWN %s: cal %b follow %b strobe %b trim %b done %b at %0t", where, cal, follow,
               strobe, trim, done, $time);
    end
  endtask

  // Watch the outputs at every falling edge and on every change once reset is applied
  always @(negedge clk) if (watching) expect_known("falling edge");
  always @(cal, follow, strobe, trim, done) if (watching) #0 expect_known("output change");

  task automatic check(input bit condition, input string name);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  // Read the cases, skipping comment lines. Icarus assigns $sscanf results only to
  // array elements of constant index, so each line is read into a staging row first.
  real step_row[Bits];
  int tried_row[Bits];

  task automatic read_cases(input string path);
    int file;
    int fields;
    string line;
    string name;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_tb: cannot open case file %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      if (count == MaxCases) $fatal(1, "logic_tb: more than %0d cases", MaxCases);
      fields = $sscanf(line, "%s %f %f %f %h %f %f %f %f %f %f %f %d %d %d %d %d %d %d", name,
                       offsets[count], thresholds[count], bands[count], flips[count],
                       step_row[0], step_row[1], step_row[2], step_row[3], step_row[4],
                       step_row[5], bounds[count], codes[count], tried_row[0], tried_row[1],
                       tried_row[2], tried_row[3], tried_row[4], tried_row[5]);
      if (fields != Fields) $fatal(1, "logic_tb: unreadable case line: %s", line);
      names[count] = name;
      for (int k = 0; k < Bits; k++) begin
        steps[count*Bits+k] = step_row[k];
        tried[count*Bits+k] = tried_row[k];
      end
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "logic_tb: no cases in %s", path);
    $display("read %0d cases from %s", count, path);
  endtask

  function automatic string expected_edges(input int first, input int step, input int edges);
    string text = "";
    for (int n = 0; n < edges; n++) text = {text, $sformatf(" %0d", first + n * step)};
    return text;
  endfunction

  // Raise EN on a falling edge and follow the outputs for a given number of cycles,
  // recording the cycle of every edge; cycle 0 is the first rising edge with EN high.
  // CMP is unknown until the first strobe, as the latch's state is after power-up.
  task automatic run(input int index, input int cycles, output string follow_up,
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
    active = index;
    trial_count = 0;
    @(negedge clk);
    cmp = 1'bx;
    en = 1'b1;
    follow_old = follow;
    strobe_old = strobe;
    cal_old = cal;
    done_old = done;
    code_at_start = -1;
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      if (n == 0) begin
        code_at_start = int'(trim);
        expect_known("first cycle after enable");
      end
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

  // Run one whole calibration and check the code, the trials and the schedule
  task automatic calibrate(input int index);
    string follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down, done_up;
    string name, trial_text, tried_text;
    int code_at_start;
    real residual;
    name = names[index];
    run(index, 100, follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down, done_up,
        code_at_start);
    trial_text = "";
    tried_text = "";
    for (int k = 0; k < Bits; k++) begin
      trial_text = {trial_text, $sformatf(" %0d", trials[k])};
      tried_text = {tried_text, $sformatf(" %0d", tried[index*Bits+k])};
    end
    check(code_at_start == 32, {name, ": code 32 at cycle 0"});
    check(done === 1'b1 && int'(trim) == codes[index],
          $sformatf("%s: code %0d, model %0d", name, trim, codes[index]));
    check(trial_count == Bits && trial_text == tried_text,
          $sformatf("%s: %0d trials%s, model%s", name, trial_count, trial_text, tried_text));
    check(done_up == " 97", {name, ": DONE at cycle", done_up});
    if (bounds[index] > 0.0) begin
      residual = margin(index, trim) + steps[index*Bits] / 2.0 + thresholds[index];
      check(residual <= bounds[index] + 1e-9 && residual >= -bounds[index] - 1e-9,
            $sformatf("%s: residual %0.3f mV", name, residual));
    end
    check(follow_up == expected_edges(0, 16, 6), {name, ": FOLLOW rises at", follow_up});
    check(follow_down == expected_edges(2, 16, 6), {name, ": FOLLOW falls at", follow_down});
    check(strobe_up == expected_edges(16, 16, 6), {name, ": STROBE rises at", strobe_up});
    check(strobe_down == expected_edges(17, 16, 6), {name, ": STROBE falls at", strobe_down});
    check(cal_up == " 0" && cal_down == " 97", {name, ": CAL high from", cal_up, " to", cal_down});
    $display("case %s: code %0d, model %0d", name, trim, codes[index]);
  endtask

  // Drop EN on a falling edge and check that the next rising edge clears everything
  task automatic disable_and_check(input string name);
    @(negedge clk);
    en = 1'b0;
    @(negedge clk);
    expect_known({name, ": after EN fell"});
    check(cal === 1'b0 && follow === 1'b0 && strobe === 1'b0 && done === 1'b0 && trim === 6'd32,
          {name, ": EN low clears CAL, FOLLOW, STROBE, DONE and the code"});
    repeat (2) @(negedge clk);
  endtask

  initial begin
    string follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down, done_up;
    string path;
    int code_at_start;
    int partial;
    int restart;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "logic_tb: no +cases=FILE");
    read_cases(path);

    // Reset with unknown inputs, first without a clock edge
    en = 1'bx;
    cmp = 1'bx;
    #(Period / 4) rst_n = 1'b0;
    #1;
    watching = 1'b1;
    expect_known("reset before any clock edge");
    repeat (3) @(negedge clk);
    expect_known("in reset");
    check(cal === 1'b0 && follow === 1'b0 && strobe === 1'b0 && done === 1'b0 && trim === 6'd32,
          "reset levels");
    en = 1'b0;
    cmp = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    expect_known("after reset");

    // Every case from the model
    for (int index = 0; index < count; index++) begin
      calibrate(index);
      disable_and_check(names[index]);
    end

    // Aborted enables, each followed by a clean calibration
    foreach (abort_cycles[i]) begin
      partial = (37 * i) % count;
      restart = (37 * i + 11) % count;
      run(partial, abort_cycles[i], follow_up, follow_down, strobe_up, strobe_down, cal_up,
          cal_down, done_up, code_at_start);
      disable_and_check($sformatf("EN falls after cycle %0d", abort_cycles[i]));
      calibrate(restart);
      disable_and_check($sformatf("restart after EN fell at cycle %0d", abort_cycles[i]));
    end

    // EN low for a single rising edge in the middle of a calibration
    run(3 % count, 40, follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down, done_up,
        code_at_start);
    @(negedge clk);
    en = 1'b0;
    expect_known("EN low for one edge");
    calibrate(count - 1);
    disable_and_check("after EN low for one edge");

    // Repeated enable: the code holds after DONE while EN stays high, and a new enable
    // calibrates again against a comparator that now answers otherwise
    calibrate(count / 2);
    active = count / 3;
    begin
      logic [5:0] held;
      bit steady;
      held = trim;
      steady = 1'b1;
      repeat (40) begin
        @(negedge clk);
        if (trim !== held || done !== 1'b1 || cal !== 1'b0 || follow !== 1'b0 || strobe !== 1'b0)
          steady = 1'b0;
      end
      check(steady, "code and DONE hold while EN stays high");
    end
    disable_and_check("repeated enable");
    calibrate(count / 3);
    disable_and_check("second enable");
    calibrate(count / 4);

    // Reset in the middle of a calibration
    disable_and_check("before reset test");
    run(count / 5, 30, follow_up, follow_down, strobe_up, strobe_down, cal_up, cal_down, done_up,
        code_at_start);
    #(Period / 4) rst_n = 1'b0;
    #(Period / 4);
    expect_known("reset during calibration");
    check(cal === 1'b0 && follow === 1'b0 && strobe === 1'b0 && done === 1'b0 && trim === 6'd32,
          "reset during calibration clears every output");
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    en = 1'b0;
    @(negedge clk);
    calibrate(count / 5);

    $display("cases = %0d", count);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
