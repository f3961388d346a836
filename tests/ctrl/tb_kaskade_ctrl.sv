// Self-checking testbench of kaskade_ctrl, one case a run (+case=NAME)
`timescale 1ns / 1ps

module tb_kaskade_ctrl;

  localparam real Period = 781.25;
  localparam int Hold = 128;
  localparam int Settle = 16;
  localparam int Threshold = 24;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic TRIM = 1'b0;
  logic TDIR = 1'b0;
  logic [3:0] TRIM_CODE = 4'd8;
  logic RST1, RST2, TRIM_EN, TRST, DIR, BYP;
  logic [3:0] CODE;
  logic [9:0] outputs;

  kaskade_ctrl dut (.*);

  // Icarus misreads $isunknown of a concatenation, so the outputs are gathered into one vector first.
  assign outputs = {RST1, RST2, TRIM_EN, TRST, DIR, BYP, CODE};

  always #(Period / 2) CLK = !CLK;

  string case_name;
  int checks = 0;
  int failures = 0;
  int cycle = 0;

  bit watch = 1'b0;
  int hold_ends = 0;
  int code_changed_at = 0;
  logic [3:0] code_before = 4'bx;
  logic rst1_before = 1'bx;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s cycle %0d: %s", case_name, cycle, what);
    end
  endtask

  // Edge count and monitors
  // The monitors sample an eighth of a period after each rising edge, and the cases drive pins and check outputs
  // at a quarter period, so every check sees the state that the last edge left.
  always @(posedge CLK) begin
    cycle++;
    #(Period / 8);
    if (watch) begin
      check(!$isunknown(outputs),
            $sformatf("output unknown: RST1 %b RST2 %b TRIM_EN %b TRST %b DIR %b BYP %b CODE %b",
                      RST1, RST2, TRIM_EN, TRST, DIR, BYP, CODE));
      if (CODE !== code_before) code_changed_at = cycle;
      if (rst1_before === 1'b1 && RST1 === 1'b0 && TRIM_EN === 1'b0) begin
        hold_ends++;
        check(cycle - code_changed_at >= Hold,
              $sformatf("CODE changed %0d clocks before RST1 fell", cycle - code_changed_at));
      end
    end
    code_before = CODE;
    rst1_before = RST1;
  end

  // Case helpers
  task automatic clocks(input int count);
    repeat (count) @(posedge CLK);
    #(Period / 4);
  endtask

  task automatic expect_outputs(input logic rst1, input logic rst2, input logic trim_en, input logic trst,
                                input logic byp, input string what);
    check(RST1 === rst1, $sformatf("%s: RST1 %b, expected %b", what, RST1, rst1));
    check(RST2 === rst2, $sformatf("%s: RST2 %b, expected %b", what, RST2, rst2));
    check(TRIM_EN === trim_en, $sformatf("%s: TRIM_EN %b, expected %b", what, TRIM_EN, trim_en));
    check(TRST === trst, $sformatf("%s: TRST %b, expected %b", what, TRST, trst));
    check(BYP === byp, $sformatf("%s: BYP %b, expected %b", what, BYP, byp));
  endtask

  task automatic expect_code(input logic [3:0] code, input string what);
    check(CODE === code, $sformatf("%s: CODE %0d (%b), expected %0d", what, CODE, CODE, code));
  endtask

  task automatic expect_dir(input logic dir, input string what);
    check(DIR === dir, $sformatf("%s: DIR %b, expected %b", what, DIR, dir));
  endtask

  // Reset with a code, released and run to the end of the hold
  task automatic start(input logic [3:0] code);
    RST_N = 1'b0;
    TRIM = 1'b0;
    TDIR = 1'b0;
    TRIM_CODE = code;
    clocks(8);
    watch = 1'b1;
    expect_outputs(1, 1, 0, 0, 1, "in reset");
    expect_code(code, "in reset");
    RST_N = 1'b1;
    clocks(Hold + 2);
    expect_outputs(0, 0, 0, 0, 0, "after the hold");
  endtask

  // Pin change at the current slot, then edge by edge through a normal-mode hold
  task automatic expect_hold(input int clocks_to_end, input string what);
    for (int n = 1; n <= clocks_to_end + 10; n++) begin
      clocks(1);
      if (n < clocks_to_end)
        expect_outputs(1, 1, 0, 0, 1, $sformatf("%s, edge %0d", what, n));
      else
        expect_outputs(0, 0, 0, 0, 0, $sformatf("%s, edge %0d", what, n));
    end
  endtask

  // Cases
  task automatic case_reset;
    TRIM_CODE = 4'd11;
    clocks(5);
    watch = 1'b1;
    clocks(1);
    expect_outputs(1, 1, 0, 0, 1, "reset, 6 clocks");
    expect_dir(0, "reset, 6 clocks");
    expect_code(11, "reset, 6 clocks");

    TRIM = 1'b1;
    TDIR = 1'b1;
    for (int n = 1; n <= 12; n++) begin
      clocks(1);
      expect_outputs(1, 1, 0, 0, 1, "TRIM and TDIR high in reset");
    end

    RST_N = 1'b1;
    clocks(40);
    TDIR = 1'b0;
    clocks(20);
    TRIM = 1'b0;
    clocks(60);

    // Assertion during the hold, checked before the next edge
    RST_N = 1'b0;
    #1;
    expect_outputs(1, 1, 0, 0, 1, "RST_N asserted in the hold, before an edge");
    clocks(4);
    RST_N = 1'b1;
    clocks(Hold + 10);
    expect_outputs(0, 0, 0, 0, 0, "running");

    TRIM = 1'b1;
    clocks(5);
    RST_N = 1'b0;
    #1;
    expect_outputs(1, 1, 0, 0, 1, "RST_N asserted in trim mode, before an edge");
    expect_dir(0, "RST_N asserted in trim mode, before an edge");
    clocks(6);
    TRIM = 1'b0;
    RST_N = 1'b1;
    clocks(Hold + 10);
    expect_outputs(0, 0, 0, 0, 0, "running again");
    expect_code(11, "running again");
  endtask

  task automatic case_hold;
    start(4'd8);

    RST_N = 1'b0;
    #1;
    expect_outputs(1, 1, 0, 0, 1, "RST_N asserted while running");
    clocks(10);
    RST_N = 1'b1;
    expect_hold(Hold + 2, "hold after RST_N");

    // Reset again part way through the hold, which starts the hold over
    RST_N = 1'b0;
    clocks(3);
    RST_N = 1'b1;
    clocks(60);
    RST_N = 1'b0;
    clocks(3);
    RST_N = 1'b1;
    expect_hold(Hold + 2, "hold restarted by a reset in the hold");
  endtask

  task automatic case_early_release;
    logic [3:0] moving[10] = '{4'd1, 4'd2, 4'd3, 4'd4, 4'd6, 4'd7, 4'd9, 4'd10, 4'd13, 4'd14};
    start(4'd5);

    // Short reset while the pins move every clock, so no value is ever agreed
    for (int n = 0; n < 10; n++) begin
      TRIM_CODE = moving[n];
      if (n == 2) RST_N = 1'b0;
      if (n == 5) RST_N = 1'b1;
      clocks(1);
      expect_code(5, $sformatf("pins moving around a short reset, step %0d", n));
    end
    TRIM_CODE = 4'd12;
    for (int n = 1; n <= 400; n++) begin
      clocks(1);
      expect_code(5, "new code 12 on the pins in the hold and in normal mode");
    end
    expect_outputs(0, 0, 0, 0, 0, "running after the early release");

    // The next reset takes the new code once its window opens
    RST_N = 1'b0;
    clocks(1);
    expect_code(5, "reset, edge 1");
    clocks(1);
    expect_code(5, "reset, edge 2");
    clocks(1);
    expect_code(12, "reset, edge 3");
    clocks(5);
    RST_N = 1'b1;
    clocks(Hold + 5);

    // A code set in normal mode waits for trim entry
    TRIM_CODE = 4'd3;
    for (int n = 1; n <= 200; n++) begin
      clocks(1);
      expect_code(12, "code 3 on the pins in normal mode");
    end
    TRIM = 1'b1;
    clocks(2);
    expect_code(12, "TRIM rising, edge 2");
    clocks(1);
    expect_code(3, "TRIM rising, edge 3");

    // In trim mode the register follows the agreed pins
    TRIM_CODE = 4'd9;
    clocks(3);
    expect_code(3, "code 9 in trim mode, edge 3");
    clocks(1);
    expect_code(9, "code 9 in trim mode, edge 4");
  endtask

  task automatic case_late_code;
    logic [3:0] late[4] = '{4'd1, 4'd14, 4'd3, 4'd10};
    TRIM_CODE = 4'd6;
    clocks(8);
    watch = 1'b1;
    expect_code(6, "in reset");

    // A code agreed on the last edge of the reset is taken
    TRIM_CODE = 4'd9;
    clocks(2);
    RST_N = 1'b1;
    clocks(1);
    expect_code(6, "code 9 two clocks before the release, edge 1");
    clocks(1);
    expect_code(9, "code 9 two clocks before the release, edge 2");
    clocks(Hold + 5);
    expect_code(9, "after the hold");
    check(hold_ends == 1, $sformatf("%0d hold ends seen, expected 1", hold_ends));

    // Changes on the last three clocks before the release: 3 arrives one clock too late to be taken
    RST_N = 1'b0;
    clocks(8);
    for (int n = 0; n < 4; n++) begin
      if (n < 3) TRIM_CODE = late[n];
      else RST_N = 1'b1;
      clocks(1);
      expect_code(9, $sformatf("code moving before the release, step %0d", n));
    end

    // Changes on the last four clocks of the hold after RST_N
    TRIM_CODE = 4'd6;
    for (int n = 2; n <= Hold + 30; n++) begin
      if (n >= Hold - 1 && n <= Hold + 2) TRIM_CODE = late[n - Hold + 1];
      clocks(1);
      expect_code(9, $sformatf("hold after RST_N, edge %0d", n));
      expect_outputs(n < Hold + 2, n < Hold + 2, 0, 0, n < Hold + 2, $sformatf("hold after RST_N, edge %0d", n));
    end
    check(hold_ends == 2, $sformatf("%0d hold ends seen, expected 2", hold_ends));

    // Trim mode takes code 10, then code 2 lands on the last edge of trim mode
    TRIM = 1'b1;
    clocks(Settle + Threshold + 12);
    expect_code(10, "trim mode");
    TRIM_CODE = 4'd2;
    clocks(2);
    TRIM = 1'b0;
    clocks(1);
    expect_code(10, "TRIM falling, edge 1");
    expect_outputs(0, 1, 1, 0, 0, "TRIM falling, edge 1");
    clocks(1);
    expect_code(2, "TRIM falling, edge 2");
    expect_outputs(1, 1, 0, 0, 1, "TRIM falling, edge 2");

    // Changes on the last four clocks of the hold after TRIM falls
    for (int n = 3; n <= Hold + 40; n++) begin
      if (n >= Hold - 1 && n <= Hold + 2) TRIM_CODE = late[n - Hold + 1];
      clocks(1);
      expect_code(2, $sformatf("hold after TRIM, edge %0d", n));
      expect_outputs(n < Hold + 2, n < Hold + 2, 0, 0, n < Hold + 2, $sformatf("hold after TRIM, edge %0d", n));
    end
    check(hold_ends == 3, $sformatf("%0d hold ends seen, expected 3", hold_ends));

    // Code 5 one clock before TRIM falls is too late
    TRIM = 1'b1;
    clocks(Settle + Threshold + 12);
    expect_code(10, "trim mode again");
    TRIM_CODE = 4'd5;
    clocks(1);
    TRIM = 1'b0;
    for (int n = 1; n <= Hold + 20; n++) begin
      clocks(1);
      expect_code(10, $sformatf("code 5 one clock before TRIM falls, edge %0d", n));
    end
    check(hold_ends == 4, $sformatf("%0d hold ends seen, expected 4", hold_ends));
  endtask

  // A pin sequence, one value a clock from the current slot, with the CODE expected after each edge
  typedef logic [3:0] code_t;
  code_t pins[$];
  code_t codes[$];

  task automatic code_sequence(input string what);
    foreach (codes[n]) begin
      if (n < pins.size()) TRIM_CODE = pins[n];
      clocks(1);
      expect_code(codes[n], $sformatf("%s, edge %0d", what, n + 1));
      check(CODE !== 4'd15 && CODE !== 4'd0, $sformatf("%s, edge %0d: intermediate CODE %0d", what, n + 1, CODE));
    end
  endtask

  task automatic case_code_edge;
    TRIM_CODE = 4'd7;
    clocks(8);
    watch = 1'b1;
    expect_code(7, "in reset");

    // Edge n: meta takes the pins at n, sync at n + 1, the copy at n + 2, the register at n + 3.
    pins = '{4'd15, 4'd8};
    codes = '{7, 7, 7, 7, 8, 8, 8, 8};
    code_sequence("7 to 8, bit 3 first");
    pins = '{4'd0, 4'd7};
    codes = '{8, 8, 8, 8, 7, 7, 7, 7};
    code_sequence("8 to 7, bit 3 first");
    pins = '{4'd0, 4'd8};
    codes = '{7, 7, 7, 7, 8, 8, 8, 8};
    code_sequence("7 to 8, bits 2 to 0 first");
    pins = '{4'd15, 4'd7};
    codes = '{8, 8, 8, 8, 7, 7, 7, 7};
    code_sequence("8 to 7, bits 2 to 0 first");
    pins = '{4'd6, 4'd4, 4'd0, 4'd8};
    codes = '{7, 7, 7, 7, 7, 7, 8, 8, 8};
    code_sequence("7 to 8, one bit a clock");

    // Two clocks of agreement are enough
    pins = '{4'd9, 4'd9, 4'd10};
    codes = '{8, 8, 8, 9, 9, 10, 10, 10};
    code_sequence("code 9 for two clocks, then 10");

    // The same edge in trim mode
    RST_N = 1'b1;
    TRIM_CODE = 4'd7;
    clocks(Hold + 20);
    TRIM = 1'b1;
    clocks(5);
    expect_code(7, "trim mode");
    pins = '{4'd15, 4'd8};
    codes = '{7, 7, 7, 7, 8, 8, 8, 8};
    code_sequence("trim mode, 7 to 8, bit 3 first");
    pins = '{4'd15, 4'd7};
    codes = '{8, 8, 8, 8, 7, 7, 7, 7};
    code_sequence("trim mode, 8 to 7, bits 2 to 0 first");
  endtask

  task automatic case_trim;
    start(4'd8);

    // TRIM rising from normal mode
    TRIM = 1'b1;
    clocks(1);
    expect_outputs(0, 0, 0, 0, 0, "TRIM rising, edge 1");
    for (int n = 2; n <= Settle + Threshold + 20; n++) begin
      clocks(1);
      expect_outputs(n < Settle + 2, 1, 1, n >= Settle + 2 && n < Settle + Threshold + 2, 0,
                     $sformatf("TRIM rising, edge %0d", n));
      expect_dir(0, $sformatf("TRIM rising, edge %0d", n));
    end

    // TDIR rising in trim mode
    TDIR = 1'b1;
    for (int n = 1; n <= Threshold + 20; n++) begin
      clocks(1);
      expect_outputs(0, 1, 1, n >= 2 && n < Threshold + 2, 0, $sformatf("TDIR rising, edge %0d", n));
      expect_dir(n >= 2, $sformatf("TDIR rising, edge %0d", n));
    end

    // TDIR falling, and rising again four clocks later: the hold runs from the last change
    TDIR = 1'b0;
    for (int n = 1; n <= Threshold + 20; n++) begin
      if (n == 5) TDIR = 1'b1;
      clocks(1);
      expect_outputs(0, 1, 1, n >= 2 && n < Threshold + 6, 0, $sformatf("TDIR falling and rising, edge %0d", n));
      expect_dir(n < 2 || n >= 6, $sformatf("TDIR falling and rising, edge %0d", n));
    end

    // TRIM falling: both integrators held at zero for the hold
    TRIM = 1'b0;
    clocks(1);
    expect_outputs(0, 1, 1, 0, 0, "TRIM falling, edge 1");
    for (int n = 2; n <= Hold + 12; n++) begin
      clocks(1);
      if (n < Hold + 2) expect_outputs(1, 1, 0, 0, 1, $sformatf("TRIM falling, edge %0d", n));
      else expect_outputs(0, 0, 0, 0, 0, $sformatf("TRIM falling, edge %0d", n));
      expect_dir(1, $sformatf("TRIM falling, edge %0d", n));
    end

    // TRIM rising, TDIR falling during the threshold hold, TRIM falling before it ends
    TRIM = 1'b1;
    clocks(Settle + 4);
    TDIR = 1'b0;
    clocks(1);
    expect_outputs(0, 1, 1, 1, 0, "TDIR falling in the threshold hold, edge 1");
    TRIM = 1'b0;
    for (int n = 1; n <= Hold + 12; n++) begin
      clocks(1);
      if (n < 2) expect_outputs(0, 1, 1, 1, 0, $sformatf("TRIM falling in the threshold hold, edge %0d", n));
      else if (n < Hold + 2)
        expect_outputs(1, 1, 0, 0, 1, $sformatf("TRIM falling in the threshold hold, edge %0d", n));
      else expect_outputs(0, 0, 0, 0, 0, $sformatf("TRIM falling in the threshold hold, edge %0d", n));
    end

    // TRIM rising during the hold after RST_N, then falling: the hold starts over
    RST_N = 1'b0;
    clocks(4);
    RST_N = 1'b1;
    clocks(50);
    TRIM = 1'b1;
    for (int n = 1; n <= Settle + Threshold + 12; n++) begin
      clocks(1);
      if (n < 2) expect_outputs(1, 1, 0, 0, 1, $sformatf("TRIM rising in the hold, edge %0d", n));
      else expect_outputs(n < Settle + 2, 1, 1, n >= Settle + 2 && n < Settle + Threshold + 2, 0,
                          $sformatf("TRIM rising in the hold, edge %0d", n));
    end
    TRIM = 1'b0;
    clocks(1);
    expect_outputs(0, 1, 1, 0, 0, "TRIM falling after the hold was cut, edge 1");
    for (int n = 2; n <= Hold + 12; n++) begin
      clocks(1);
      if (n < Hold + 2) expect_outputs(1, 1, 0, 0, 1, $sformatf("TRIM falling after the hold was cut, edge %0d", n));
      else expect_outputs(0, 0, 0, 0, 0, $sformatf("TRIM falling after the hold was cut, edge %0d", n));
    end

    // TRIM and TDIR high through the reset: trim mode starts two clocks after the synchronised release
    RST_N = 1'b0;
    TRIM = 1'b1;
    TDIR = 1'b1;
    clocks(8);
    RST_N = 1'b1;
    for (int n = 1; n <= Settle + Threshold + 20; n++) begin
      clocks(1);
      if (n < 4) expect_outputs(1, 1, 0, 0, 1, $sformatf("release in trim mode, edge %0d", n));
      else expect_outputs(n < Settle + 4, 1, 1, n >= Settle + 4 && n < Settle + Threshold + 4, 0,
                          $sformatf("release in trim mode, edge %0d", n));
      expect_dir(n >= 4, $sformatf("release in trim mode, edge %0d", n));
    end
  endtask

  // Run one case and print its summary
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME given");
    if (case_name == "reset") case_reset();
    else if (case_name == "hold") case_hold();
    else if (case_name == "early_release") case_early_release();
    else if (case_name == "late_code") case_late_code();
    else if (case_name == "code_edge") case_code_edge();
    else if (case_name == "trim") case_trim();
    else $fatal(1, "unknown case %s", case_name);
    clocks(4);
    $display("RESULT case=%s checks=%0d failures=%0d", case_name, checks, failures);
    if (failures == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

  initial begin
    #(Period * 20000);
    $fatal(1, "case %s did not finish", case_name);
  end

endmodule
