`timescale 1ns / 1ns

// Controller of simtherm. After reset it waits for the bias, then runs a
// ten-race successive-approximation search with cal high to find the unity
// code u, and then converts back to back. Each result c is normalized to
// round(960*(4c + 2 + 4p)/(4u + 2 + 4p)) by a shift-subtract divider that
// reuses the search register. A race in which a request never arrives within
// 64 cycles, and a search that ends at 0 or 1023 (a dead ramp), raise error,
// publish nothing and start calibration again.

module simtherm_ctrl #(
    // p in quarter LSB: 6.5 LSB, near the middle of p on the extracted array
    // (5.93, 6.47 and 7.24 LSB at slow, tt and fast in the cap_array bench)
    parameter int FIXED_CAP_QUARTER_LSB = 26
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_half,
    input  logic       win_ref,
    input  logic       win_dac,
    input  logic       req_ref,
    input  logic       req_dac,
    output logic       rst_ramp,
    output logic [9:0] dac,
    output logic       cal,
    output logic       half,
    output logic [9:0] code,
    output logic [9:0] unity,
    output logic       valid,
    output logic       error
);

  localparam int BiasCycles = 100;
  // ramp_dac settles to 0.05% in up to 85 us at slow after cal falls (3200 um2 mirrors)
  localparam int SettleCycles = 48;
  localparam int PrepCycles = 3;
  localparam int RaceCycles = 64;
  localparam int TieCycles = 5;
  localparam int DivideSteps = 10;
  localparam int FullScale = 960;

  // divider widths, from the largest 4c + 2 + 4p and 4u + 2 + 4p
  localparam int TermMax = 4 * 1023 + 2 + FIXED_CAP_QUARTER_LSB;
  localparam int DivisorWidth = $clog2(2 * TermMax + 1);
  localparam int DividendWidth = $clog2((2 * FullScale + 1) * TermMax + 1);

  typedef enum logic [2:0] {
    BIAS,
    SETTLE,
    START,
    PREP,
    RACE,
    LOAD,
    DIVIDE,
    PUBLISH
  } state_t;

  state_t state;
  logic [6:0] count;
  logic [3:0] bit_index;
  logic [9:0] search;
  logic dac_won;
  logic [DivisorWidth-1:0] remainder;

  // reset release and input synchronisers
  logic [1:0] reset_sync;
  logic reset_n;
  logic [1:0] win_ref_sync, win_dac_sync, req_ref_sync, req_dac_sync, test_half_sync;
  logic grant, both_requests, half_mode, calibrating;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      win_ref_sync   <= 2'b00;
      win_dac_sync   <= 2'b00;
      req_ref_sync   <= 2'b00;
      req_dac_sync   <= 2'b00;
      test_half_sync <= 2'b00;
    end else begin
      win_ref_sync   <= {win_ref_sync[0], win_ref};
      win_dac_sync   <= {win_dac_sync[0], win_dac};
      req_ref_sync   <= {req_ref_sync[0], req_ref};
      req_dac_sync   <= {req_dac_sync[0], req_dac};
      test_half_sync <= {test_half_sync[0], test_half};
    end

  assign grant = win_ref_sync[1] | win_dac_sync[1];
  assign both_requests = req_ref_sync[1] & req_dac_sync[1];
  assign half_mode = test_half_sync[1];
  assign calibrating = cal & ~half;

  // race end
  // Both requests high with no grant is a tie. A simulated latch can sit at
  // its metastable point with both ramps at their rails until the timeout, so
  // we call the tie for the reference after TieCycles and go on searching.
  localparam int TieWidth = $clog2(TieCycles);

  logic [TieWidth-1:0] tie_count;
  logic race_over, tie;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) tie_count <= '0;
    else if (state == RACE && both_requests) tie_count <= tie_count + TieWidth'(1);
    else tie_count <= '0;

  assign race_over = count == 7'(RaceCycles - 1);
  assign tie = both_requests && (tie_count == TieWidth'(TieCycles - 1) || race_over);

  // search step
  logic [9:0] bit_mask, search_next;
  logic last_bit, dead_ramp;

  assign bit_mask = 10'd1 << bit_index;
  assign search_next = (search & ~bit_mask) | (dac_won ? bit_mask : 10'd0) | (bit_mask >> 1);
  assign last_bit = bit_index == 4'd0;
  assign dead_ramp = search_next == 10'd0 || search_next == 10'h3ff;

  // divider operands
  logic [DivisorWidth-1:0] divisor;
  logic [DividendWidth-1:0] dividend;
  logic [DividendWidth-11:0] dividend_head;
  logic [DivisorWidth:0] shifted;
  logic overflow, fits;

  // With n = 4c + 2 + 4p and d = 4u + 2 + 4p we divide 1920n + d by 2d, which
  // rounds 960n/d half up. A head at or above the divisor means a quotient of
  // 1024 or more, which is clipped to 1023 without dividing.
  assign divisor = DivisorWidth'(2 * (4 * unity + 2 + FIXED_CAP_QUARTER_LSB));
  assign dividend = DividendWidth'(2 * FullScale * (4 * search + 2 + FIXED_CAP_QUARTER_LSB)
                                   + (4 * unity + 2 + FIXED_CAP_QUARTER_LSB));
  assign dividend_head = dividend[DividendWidth-1:10];
  assign overflow = dividend_head >= divisor;
  assign shifted = {remainder, search[9]};
  assign fits = shifted >= divisor;

  // register enables
  logic unity_load, divide_load, divide_step, code_load;

  assign unity_load = state == LOAD && last_bit && calibrating;
  assign divide_load = state == DIVIDE && count == 7'd0;
  assign divide_step = state == DIVIDE && count != 7'd0;
  assign code_load = state == PUBLISH;

  // sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= BIAS;
      count     <= 7'd0;
      bit_index <= 4'd0;
      search    <= 10'd0;
      dac_won   <= 1'b0;
      rst_ramp  <= 1'b1;
      cal       <= 1'b1;
      half      <= 1'b0;
      valid     <= 1'b0;
      error     <= 1'b0;
    end else begin
      valid <= 1'b0;
      count <= count + 7'd1;

      case (state)
        BIAS:
          if (count == 7'(BiasCycles - 1)) state <= START;

        SETTLE:
          if (count == 7'(SettleCycles - 1)) state <= START;

        START: begin
          search    <= 10'b10_0000_0000;
          bit_index <= 4'd9;
          count     <= 7'd0;
          state     <= PREP;
        end

        PREP:
          if (count == 7'(PrepCycles - 1)) begin
            rst_ramp <= 1'b0;
            count    <= 7'd0;
            state    <= RACE;
          end

        RACE:
          if (grant) begin
            dac_won  <= win_dac_sync[1];
            rst_ramp <= 1'b1;
            state    <= LOAD;
          end else if (tie) begin
            dac_won  <= 1'b0;
            rst_ramp <= 1'b1;
            state    <= LOAD;
          end else if (race_over) begin
            error    <= 1'b1;
            rst_ramp <= 1'b1;
            cal      <= 1'b1;
            half     <= 1'b0;
            count    <= 7'd0;
            state    <= SETTLE;
          end

        // Apply the decision one cycle after rst_ramp rises, so that dac
        // never moves on the edge that ends a race.
        LOAD: begin
          search <= search_next;
          count  <= 7'd0;
          if (!last_bit) begin
            bit_index <= bit_index - 4'd1;
            state     <= PREP;
          end else if (dead_ramp) begin
            error <= 1'b1;
            cal   <= 1'b1;
            half  <= 1'b0;
            state <= SETTLE;
          end else if (calibrating) begin
            cal   <= half_mode;
            half  <= half_mode;
            state <= SETTLE;
          end else begin
            state <= DIVIDE;
          end
        end

        DIVIDE:
          if (divide_load && overflow) begin
            search <= 10'h3ff;
            state  <= PUBLISH;
          end else begin
            search <= divide_load ? dividend[9:0] : {search[8:0], fits};
            if (count == 7'(DivideSteps)) state <= PUBLISH;
          end

        PUBLISH: begin
          valid <= 1'b1;
          error <= 1'b0;
          count <= 7'd0;
          if (cal != half_mode || half != half_mode) begin
            cal   <= half_mode;
            half  <= half_mode;
            state <= SETTLE;
          end else begin
            state <= START;
          end
        end

        default: state <= BIAS;
      endcase
    end

  // unity, remainder and code
  // A failed u is loaded as well, so that unity shows which ramp is dead.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) unity <= 10'd0;
    else if (unity_load) unity <= search_next;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) remainder <= '0;
    else if (divide_load) remainder <= DivisorWidth'(dividend_head);
    else if (divide_step) remainder <= fits ? DivisorWidth'(shifted - divisor) : DivisorWidth'(shifted);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) code <= 10'd0;
    else if (code_load) code <= search;

  assign dac = search;

endmodule
