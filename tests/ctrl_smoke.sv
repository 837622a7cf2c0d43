`timescale 1ns / 1ns

// Smoke test of simtherm_ctrl against a behavioural stand-in for the ramps and arbiter

module ctrl_smoke;

  localparam int FixedCapQuarterLsb = 23;
  localparam int Period = 2000;
  localparam int RaceTime = 31_013;
  localparam int RaceCycles = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_half = 1'b0;
  logic win_ref = 1'b0;
  logic win_dac = 1'b0;
  logic req_ref = 1'b0;
  logic req_dac = 1'b0;
  logic rst_ramp, cal, half, valid, error;
  logic [9:0] dac, code, unity;

  simtherm_ctrl #(.FIXED_CAP_QUARTER_LSB(FixedCapQuarterLsb)) dut (.*);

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
    int numerator = 960 * (4 * c + 2 + FixedCapQuarterLsb);
    int denominator = 4 * u + 2 + FixedCapQuarterLsb;
    int rounded = (2 * numerator + denominator) / (2 * denominator);
    return rounded > 1023 ? 1023 : rounded;
  endfunction

  // ramp and arbiter stand-in
  // The DAC ramp wins while the trial code is below the target, so a search
  // returns target - 1. Both ramps take twice as long in half mode. The
  // winner's request comes first and is granted, and the loser's follows.
  // A fault changes every race, or with TIE and LATE_GRANT only the race at
  // the target code, where both requests rise together.
  typedef enum {
    NORMAL,
    TIE,
    LATE_GRANT,
    MUTE,
    LONE_REQUEST,
    DEAD_RAMP_DAC,
    DEAD_RAMP_REF
  } fault_t;

  localparam int GrantDelay = 20;
  localparam int LoserDelay = 300;

  int target_cal = 955;
  int target_conv = 540;
  fault_t fault = NORMAL;
  int race_id = 0;
  int ties = 0;
  time tie_time = 0;

  function automatic int target();
    return cal ? target_cal : target_conv;
  endfunction

  task automatic run_race(input int id);
    #(half ? 2 * RaceTime : RaceTime);
    if (id == race_id && !rst_ramp) begin
      case (fault)
        MUTE: ;

        LONE_REQUEST: req_ref = 1'b1;

        DEAD_RAMP_DAC: begin
          req_ref = 1'b1;
          #GrantDelay win_ref = 1'b1;
        end

        DEAD_RAMP_REF: begin
          req_dac = 1'b1;
          #GrantDelay win_dac = 1'b1;
        end

        default:
          if (fault != NORMAL && int'(dac) == target()) begin
            req_ref  = 1'b1;
            req_dac  = 1'b1;
            ties++;
            tie_time = $time;
            if (fault == LATE_GRANT) begin
              #(2 * Period);
              if (id == race_id && !rst_ramp) win_dac = 1'b1;
            end
          end else if (int'(dac) < target()) begin
            req_dac = 1'b1;
            #GrantDelay win_dac = 1'b1;
            #LoserDelay req_ref = 1'b1;
          end else begin
            req_ref = 1'b1;
            #GrantDelay win_ref = 1'b1;
            #LoserDelay req_dac = 1'b1;
          end
      endcase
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
    req_ref = 1'b0;
    req_dac = 1'b0;
  end

  // protocol monitors
  int cycle = 0;
  int reset_cycle = 0;
  int mode_cycle = 0;
  int valid_cycle = -100;
  int dac_cycle = 0;
  int releases = 0;
  int release_cycle = 0;
  int longest_race = 0;
  int valids = 0;
  bit half_conversion = 1'b0;
  time rise_time = 0;
  time tie_delay = 0;

  always @(posedge clk) cycle++;
  always @(posedge rst_n) reset_cycle = cycle;
  always @(cal or half) mode_cycle = cycle;
  always @(posedge rst_ramp) rise_time = $time;

  always @(posedge valid) begin
    valid_cycle = cycle;
    valids++;
  end

  always @(posedge rst_ramp)
    if (rst_n && releases > 0) begin
      if (cycle - release_cycle > longest_race) longest_race = cycle - release_cycle;
      if (tie_time != 0) tie_delay = $time - tie_time;
      tie_time = 0;
    end

  always @(negedge error)
    if (rst_n) begin
      #1 check(valid, "error fell without a valid");
    end

  always @(dac)
    if (rst_n) begin
      if (!rst_ramp || $time == rise_time) check(1'b0, "dac moved while rst_ramp was low or rising");
      dac_cycle = cycle;
    end

  always @(negedge rst_ramp)
    if (rst_n) begin
      releases++;
      release_cycle = cycle;
      if (releases == 1) check(cycle - reset_cycle >= 100, "bias wait shorter than 100 cycles");
      if (cycle - mode_cycle < 48) check(1'b0, "release within 48 cycles of a change of cal or half");
      if (cycle - dac_cycle < 3) check(1'b0, "trial code on dac for less than 3 cycles");
      if (cycle - valid_cycle < 2) check(1'b0, "release within 2 cycles of valid");
      if (cal && half) half_conversion = 1'b1;
    end

  always @(posedge clk)
    if (valid) begin
      @(posedge clk) check(!valid, "valid longer than one cycle");
    end

  // waits for the rising edge of valid (or of error, with want_error set) within limit_cycles
  task automatic wait_rise(input bit want_error, input int limit_cycles, output bit seen);
    seen = 1'b0;
    fork : waiting
      begin
        if (want_error) @(posedge error);
        else @(posedge valid);
        seen = 1'b1;
      end
      repeat (limit_cycles) @(posedge clk);
    join_any
    disable waiting;
    #1;
  endtask

  task automatic wait_valid(input int limit_cycles, output bit seen);
    wait_rise(1'b0, limit_cycles, seen);
  endtask

  task automatic wait_error(input int limit_cycles, output bit seen);
    wait_rise(1'b1, limit_cycles, seen);
  endtask

  task automatic convert_and_check(input int new_target, input string what);
    bit seen;
    int c;
    target_conv = new_target;
    wait_valid(400, seen);
    c = new_target - 1;
    check(seen, {what, ": no valid"});
    check(code == 10'(expected_code(c, unity)),
          $sformatf("%s: code %0d, expected %0d for c = %0d, u = %0d", what, code, expected_code(c, unity), c, unity));
    check(!error, {what, ": error high at valid"});
  endtask

  // error held until a fresh calibration and conversion publish a good code
  task automatic check_recovery(input string what);
    bit seen;
    repeat (40) @(posedge clk);
    check(error, {what, ": error fell before the next valid"});
    wait_valid(1500, seen);
    check(seen, {what, ": no valid after recalibration"});
    check(!error, {what, ": error high at valid"});
    check(unity == 10'(target_cal - 1),
          $sformatf("%s: unity %0d after recalibration, expected %0d", what, unity, target_cal - 1));
    check(code == 10'(expected_code(target_conv - 1, unity)),
          $sformatf("%s: code %0d after recalibration, expected %0d", what, code,
                    expected_code(target_conv - 1, unity)));
  endtask

  // a conversion that ends at a rail is not published
  task automatic check_rail_conversion(input int rail_target, input string what);
    bit seen;
    int valids_before = valids;
    logic [9:0] code_before = code;
    target_conv = rail_target;
    wait_error(400, seen);
    check(seen, {what, ": no error"});
    check(valids == valids_before && code == code_before, {what, ": code published"});
    check(cal && !half && rst_ramp, {what, ": calibration not restarted"});
    target_conv = 540;
  endtask

  // a dead ramp fails every search, calibration included, until it recovers
  task automatic check_dead_ramp(input fault_t dead, input int unity_dead, input string what);
    bit seen;
    int valids_before = valids;
    fault = dead;
    longest_race = 0;
    wait_error(400, seen);
    check(seen, {what, ": no error"});
    repeat (600) @(posedge clk);
    check(error && cal && !half, {what, ": error low or not calibrating"});
    check(unity == 10'(unity_dead), $sformatf("%s: unity %0d, expected %0d", what, unity, unity_dead));
    check(valids == valids_before, {what, ": code published"});
    check(longest_race < RaceCycles, {what, ": a race ran into the timeout"});

    // The ramp comes back at the start of a search, because one that comes
    // back halfway gives a wrong u that no controller can tell from a good one.
    do @(dac); while (dac != 10'b10_0000_0000);
    fault = NORMAL;
    check_recovery(what);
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
    convert_and_check(2, "lowest good c");
    convert_and_check(1023, "clipped code");
    check(code == 10'd1023, "full scale not clipped to 1023");
    convert_and_check(955, "target at unity");
    check(code == 10'd960, "code at unity not 960");

    // randomized targets, rails excluded
    repeat (12) convert_and_check(2 + $unsigned($random(seed)) % 1022, "random target");

    // exact tie, called for the reference, so the bit is cleared
    fault = TIE;
    ties = 0;
    longest_race = 0;
    convert_and_check(540, "tie");
    check(ties == 1, $sformatf("tie: %0d races with joint requests, expected 1", ties));
    check(longest_race < RaceCycles, "tie: race ran into the timeout");
    check(tie_delay > 5 * Period && tie_delay < 8 * Period,
          $sformatf("tie decided %0d ns after both requests, expected 4 to 6 cycles after synchronisation", tie_delay));

    // a grant that comes before the tie is called is used
    fault = LATE_GRANT;
    ties = 0;
    wait_valid(400, seen);
    check(seen && ties == 1, "late grant: no valid or no joint requests");
    check(code == 10'(expected_code(540, unity)),
          $sformatf("late grant: code %0d, expected %0d for c = 540", code, expected_code(540, unity)));
    check(!error, "late grant: error high at valid");

    // conversions at the rails, then recalibration with a tie at the unity code
    fault = NORMAL;
    check_rail_conversion(1, "conversion at 0");
    fault = TIE;
    ties = 0;
    check_recovery("conversion at 0");
    check(ties == 2, $sformatf("conversion at 0: %0d ties in recovery, expected 2", ties));
    fault = NORMAL;
    check_rail_conversion(1024, "conversion at 1023");
    check_recovery("conversion at 1023");

    // race timeout, then calibration with a new unity target
    fault = MUTE;
    @(posedge error);
    check(cal && !half && rst_ramp, "timeout did not restart calibration");
    target_cal = 950;
    fault = NORMAL;
    check_recovery("timeout");

    // a lone request with no grant is not a tie
    fault = LONE_REQUEST;
    wait_error(400, seen);
    check(seen, "lone request: no error");
    check(cycle - release_cycle >= RaceCycles,
          $sformatf("lone request: error %0d cycles after release", cycle - release_cycle));
    check(cal && !half && rst_ramp, "lone request: calibration not restarted");
    fault = NORMAL;
    check_recovery("lone request");

    // dead ramps
    check_dead_ramp(DEAD_RAMP_DAC, 0, "dead ramp_dac");
    check_dead_ramp(DEAD_RAMP_REF, 1023, "dead ramp_ref");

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
