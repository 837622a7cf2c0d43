`timescale 1ns / 1ns

// Smoke test of simtherm_ctrl against a behavioural stand-in for the ramps

module ctrl_smoke;

  localparam int FixedCapHalfLsb = 10;
  localparam int Period = 2000;
  localparam int RaceTime = 31_013;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_half = 1'b0;
  logic win_ref = 1'b0;
  logic win_dac = 1'b0;
  logic rst_ramp, cal, half, valid, error;
  logic [9:0] dac, code, unity;

  simtherm_ctrl #(.FIXED_CAP_HALF_LSB(FixedCapHalfLsb)) dut (.*);

  always #(Period / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic int expected_code(int c, int u);
    int numerator = 960 * (2 * c + 1 + FixedCapHalfLsb);
    int denominator = 2 * u + 1 + FixedCapHalfLsb;
    int rounded = (2 * numerator + denominator) / (2 * denominator);
    return rounded > 1023 ? 1023 : rounded;
  endfunction

  // ramp stand-in
  // The DAC ramp wins while the trial code is below the target, so a search
  // returns target - 1. Both ramps take twice as long in half mode.
  int target_cal = 955;
  int target_conv = 540;
  bit mute = 1'b0;
  int race_id = 0;

  function automatic int target();
    return cal ? target_cal : target_conv;
  endfunction

  task automatic run_race(input int id);
    #(half ? 2 * RaceTime : RaceTime);
    if (id == race_id && !rst_ramp && !mute) begin
      if (int'(dac) < target()) win_dac = 1'b1;
      else win_ref = 1'b1;
    end
  endtask

  always @(negedge rst_ramp) begin
    race_id++;
    fork
      run_race(race_id);
    join_none
  end

  always @(posedge rst_ramp) begin
    #700;
    win_ref = 1'b0;
    win_dac = 1'b0;
  end

  // protocol monitors
  int cycle = 0;
  int reset_cycle = 0;
  int mode_cycle = 0;
  int valid_cycle = -100;
  int dac_cycle = 0;
  int releases = 0;
  bit half_conversion = 1'b0;
  time rise_time = 0;

  always @(posedge clk) cycle++;
  always @(posedge rst_n) reset_cycle = cycle;
  always @(cal or half) mode_cycle = cycle;
  always @(posedge rst_ramp) rise_time = $time;
  always @(posedge valid) valid_cycle = cycle;

  always @(dac)
    if (rst_n) begin
      if (!rst_ramp || $time == rise_time) check(1'b0, "dac moved while rst_ramp was low or rising");
      dac_cycle = cycle;
    end

  always @(negedge rst_ramp)
    if (rst_n) begin
      releases++;
      if (releases == 1) check(cycle - reset_cycle >= 100, "bias wait shorter than 100 cycles");
      if (cycle - mode_cycle < 32) check(1'b0, "release within 32 cycles of a change of cal or half");
      if (cycle - dac_cycle < 3) check(1'b0, "trial code on dac for less than 3 cycles");
      if (cycle - valid_cycle < 2) check(1'b0, "release within 2 cycles of valid");
      if (cal && half) half_conversion = 1'b1;
    end

  always @(posedge clk)
    if (valid) begin
      @(posedge clk) check(!valid, "valid longer than one cycle");
    end

  // waits
  task automatic wait_valid(input int limit_cycles, output bit seen);
    seen = 1'b0;
    fork : waiting
      begin
        @(posedge valid);
        seen = 1'b1;
      end
      repeat (limit_cycles) @(posedge clk);
    join_any
    disable waiting;
    #1;
  endtask

  task automatic convert_and_check(input int new_target, input string what);
    bit seen;
    int c;
    target_conv = new_target;
    wait_valid(400, seen);
    c = new_target > 0 ? new_target - 1 : 0;
    check(seen, {what, ": no valid"});
    check(code == 10'(expected_code(c, unity)),
          $sformatf("%s: code %0d, expected %0d for c = %0d, u = %0d", what, code, expected_code(c, unity), c, unity));
    check(!error, {what, ": error high at valid"});
  endtask

  initial begin
    bit seen;
    static int seed = 7;

    repeat (5) @(posedge clk);
    #300 rst_n = 1'b1;

    // first code after power-up
    check(rst_ramp && cal && !half && dac == 0 && !valid && !error, "outputs after reset");
    wait_valid(1200, seen);
    check(seen, "first valid");
    check(cycle - reset_cycle < 750, $sformatf("first valid after %0d cycles", cycle - reset_cycle));
    check(unity == 10'(target_cal - 1), $sformatf("unity %0d, expected %0d", unity, target_cal - 1));
    check(code == 10'(expected_code(target_conv - 1, unity)),
          $sformatf("first code %0d, expected %0d", code, expected_code(target_conv - 1, unity)));
    check(!error, "error high at first valid");

    // known answers and clipping
    convert_and_check(100, "target 100");
    convert_and_check(0, "target 0");
    convert_and_check(1024, "clipped code");
    check(code == 10'd1023, "full scale not clipped to 1023");
    convert_and_check(955, "target at unity");
    check(code == 10'd960, "code at unity not 960");

    // randomized targets
    repeat (12) convert_and_check($unsigned($random(seed)) % 1025, "random target");

    // race timeout, then calibration with a new unity target
    mute = 1'b1;
    @(posedge error);
    check(cal && !half && rst_ramp, "timeout did not restart calibration");
    target_cal = 950;
    mute = 1'b0;
    repeat (40) @(posedge clk);
    check(error, "error fell before the next valid");
    wait_valid(1200, seen);
    check(seen, "valid after timeout");
    check(!error, "error still high at valid");
    check(unity == 10'd949, $sformatf("unity %0d after recalibration, expected 949", unity));
    check(code == 10'(expected_code(target_conv - 1, unity)), "code after recalibration");

    // test_half: ramps at I_REF/2 read 960 on a healthy part
    test_half = 1'b1;
    wait_valid(400, seen);
    half_conversion = 1'b0;
    wait_valid(800, seen);
    check(seen && half_conversion, "no conversion in half mode");
    check(code == 10'd960, $sformatf("half-mode code %0d, expected 960", code));
    test_half = 1'b0;
    wait_valid(800, seen);
    convert_and_check(300, "back from half mode");
    check(!cal && !half, "cal or half high after half mode");

    finish();
  end

  initial begin
    #50_000_000;
    check(1'b0, "test timed out");
    finish();
  end

  // Icarus prints its $fatal lines first, so the summary in final stays last.
  task automatic finish();
    if (failed != 0) $fatal(1);
    $finish;
  endtask

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
