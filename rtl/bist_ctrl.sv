// bist_ctrl: the controller of one test phase of the fumefilter self-test (first cut).

module bist_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic sen,
    input  logic sdi,
    input  logic start,
    input  logic sgn,
    input  logic thr,
    output logic m1_1, m0_1, m1_2, m0_2, m1_3, m0_3,
    output logic pre1, pre2, pre3,
    output logic dpol,
    output logic aux,
    output logic run,
    output logic lb,
    output logic tin,
    output logic sel1, sel0,
    output logic cen,
    output logic sdo,
    output logic done,
    output logic pass
);

  // Step lengths and bounds, in clocks of clk (128 kHz: one G period of 1 kHz is 128 clocks).
  localparam int RESET_CLKS  = 4;    // integrators held in reset: settles the OTAs in unity gain
  localparam int TRIP_ZEROS  = 2;    // consecutive thr = 0 readings that prove A left the threshold
  localparam int TRIP_EXTRA  = 4;    // clocks of further ramping away, a margin below the trip level
  localparam int TRIP_AWAY_MAX   = 64;   // bound of the away ramp
  localparam int TRIP_TOWARD_MAX = 256;  // bound of the ramp back to the threshold
  localparam int SETTLE_WAIT_MAX = 256;  // bound of the wait for the first rising sign change
  `include "bist_bands.svh"      // typical counts and the settle lengths S_P1..S_P3 (scripts/bistcount.py)
  localparam int PER_MIN     = 115;  // shortest accepted G period: 128 - 13 clocks (-10%)
  localparam int PER_MAX     = 141;  // longest accepted G period: 128 + 13 clocks (+10%)
  localparam int CNT_MAX     = 255;  // the counter saturates here; a phase ends with 255
  localparam logic [7:0] CNT_FAIL = 8'd0;  // reserved count: a period or a step bound was violated

  typedef enum logic [2:0] {
    IDLE, RESET, TRIP_AWAY, TRIP_TOWARD, SETTLE, INTEGRATE, RAMP
  } step_t;

  // State.
  step_t      step_q, step_d;
  logic [8:0] sc_q, sc_d;        // clocks in the current step (or since the last rising change)
  logic [2:0] zc_q, zc_d;        // trip: consecutive thr = 0 readings, then the extra clocks
  logic [1:0] np_q, np_d;        // settle: whole G periods seen after the first rising change
  logic       armed_q, armed_d;  // settle: the first rising change was seen
  logic [7:0] cnt_q, cnt_d;      // ramp counter
  logic [7:0] sr_q, sr_d;        // configuration in, count out
  logic [7:0] cfg_q, cfg_d;      // configuration of the running phase
  logic       start_q;           // start as read at the previous clock, for its rising edge
  logic       sgn_q;             // previous reading of sgn
  logic       dsign_q, dsign_d;  // debounced sign of G
  logic       done_d;

  // Output values for the next clock.
  logic [1:0] mode1_d, mode2_d, mode3_d;
  logic [2:0] pre_d;
  logic       dpol_d, aux_d, run_d, lb_d, tin_d, cen_d;
  logic [1:0] sel_d;

  logic rise;       // dsign rises at this clock
  logic per_ok;     // the period ending at this rise lies within PER_MIN..PER_MAX
  logic per_long;   // the running period has passed PER_MAX without a rise
  logic [8:0] sc_inc;
  logic [1:0] settle;   // whole G periods of settling after the first rising sign change, by phase
  logic [7:0] typ;      // the typical count of the running phase
  logic       pass_d;   // the count lies in the band [0.9, 1.1] x typ
  logic fail;       // a period or a step bound was violated at this clock

  always_comb begin
    // Debounced sign: two equal readings that differ from it.
    dsign_d  = (sgn == sgn_q) ? sgn : dsign_q;
    rise     = dsign_d & ~dsign_q;
    case (cfg_q[7:6])
      2'b01:   begin settle = 2'(S_P1); typ = TYP_P1; end
      2'b10:   begin settle = 2'(S_P2); typ = TYP_P2; end
      2'b11:   begin settle = 2'(S_P3); typ = TYP_P3; end
      default: begin settle = 2'd0;     typ = 8'd0;   end
    endcase
    sc_inc   = sc_q + 9'd1;                        // clocks of this step, this one included
    per_ok   = (sc_inc >= 9'(PER_MIN)) && (sc_inc <= 9'(PER_MAX));
    per_long = (sc_inc > 9'(PER_MAX));

    step_d  = step_q;
    sc_d    = sc_inc;
    zc_d    = zc_q;
    np_d    = np_q;
    armed_d = armed_q;
    cnt_d   = cnt_q;
    cfg_d   = cfg_q;
    done_d  = done;
    pass_d  = pass;
    sr_d    = sen ? {sr_q[6:0], sdi} : sr_q;
    fail    = 1'b0;

    case (step_q)
      IDLE: begin
        sc_d = sc_q;                               // held: no toggling while idle
        if (start && !start_q) begin
          step_d = RESET;
          sc_d   = '0;
          cfg_d  = sr_q;
          done_d = 1'b0;
          pass_d = 1'b0;
        end
      end

      RESET: begin
        if (sc_inc == 9'(RESET_CLKS)) begin
          step_d = TRIP_AWAY;
          sc_d   = '0;
          zc_d   = '0;
        end
      end

      TRIP_AWAY: begin
        if (zc_q < 3'(TRIP_ZEROS)) zc_d = thr ? 3'd0 : zc_q + 3'd1;
        else                       zc_d = zc_q + 3'd1;
        if (zc_d == 3'(TRIP_ZEROS + TRIP_EXTRA)) begin
          step_d = TRIP_TOWARD;
          sc_d   = '0;
        end else if (sc_inc == 9'(TRIP_AWAY_MAX)) begin
          fail = 1'b1;
        end
      end

      TRIP_TOWARD: begin
        if (thr) begin
          step_d  = SETTLE;
          sc_d    = '0;
          armed_d = 1'b0;
          np_d    = '0;
        end else if (sc_inc == 9'(TRIP_TOWARD_MAX)) begin
          fail = 1'b1;
        end
      end

      SETTLE: begin
        if (!armed_q) begin
          if (rise) begin
            armed_d = 1'b1;
            sc_d    = '0;
            if (settle == 2'd0) step_d = INTEGRATE;
          end else if (sc_inc == 9'(SETTLE_WAIT_MAX)) begin
            fail = 1'b1;
          end
        end else if ((rise && !per_ok) || (!rise && per_long)) begin
          fail = 1'b1;
        end else if (rise) begin
          sc_d = '0;
          np_d = np_q + 2'd1;
          if (np_d == settle) step_d = INTEGRATE;
        end
      end

      INTEGRATE: begin
        if ((rise && !per_ok) || (!rise && per_long)) begin
          fail = 1'b1;
        end else if (rise) begin
          step_d = RAMP;
          sc_d   = '0;
          cnt_d  = '0;
        end
      end

      RAMP: begin
        // This clock's ramping is counted; thr is the reading of the clock just ended.
        cnt_d = (cnt_q == 8'(CNT_MAX)) ? cnt_q : cnt_q + 8'd1;
        if (thr || cnt_d == 8'(CNT_MAX)) begin
          step_d = IDLE;
          done_d = 1'b1;
          sr_d   = cnt_d;
          // in band: 10 count >= 9 typ and 10 count <= 11 typ (no count of 0 or 255 lies in a band)
          pass_d = (12'(cnt_d) * 12'd10 >= 12'(typ) * 12'd9) && (12'(cnt_d) * 12'd10 <= 12'(typ) * 12'd11)
                   && (cnt_d != 8'(CNT_MAX));
        end
      end

      default: begin
        step_d = IDLE;
      end
    endcase
    // A violation ends the phase with the reserved count, read back like any count.
    if (fail) begin
      step_d = IDLE;
      cnt_d  = CNT_FAIL;
      done_d = 1'b1;
      pass_d = 1'b0;
      sr_d   = CNT_FAIL;
    end

    // Outputs that the next step drives.
    mode1_d = 2'b00;
    mode2_d = 2'b00;
    mode3_d = 2'b00;
    pre_d   = 3'b000;
    dpol_d  = 1'b0;
    aux_d   = 1'b0;
    run_d   = 1'b0;
    lb_d    = 1'b0;
    tin_d   = 1'b0;
    cen_d   = 1'b0;
    sel_d   = 2'b00;
    if (step_d != IDLE) begin
      mode1_d = cfg_d[1:0];
      mode2_d = cfg_d[3:2];
      mode3_d = cfg_d[5:4];
      tin_d   = 1'b1;
      lb_d    = (cfg_d[7:6] == 2'b10) || (cfg_d[7:6] == 2'b11);
      cen_d   = 1'b1;
      sel_d   = cfg_d[7:6];
    end
    case (step_d)
      RESET: begin
        mode1_d = 2'b11;
        mode2_d = 2'b11;
        mode3_d = 2'b11;
        pre_d   = {cfg_d[5:4] == 2'b01, cfg_d[3:2] == 2'b01, cfg_d[1:0] == 2'b01};
      end
      TRIP_AWAY: begin
        run_d  = 1'b1;
        aux_d  = 1'b1;
        dpol_d = ~dsign_d;
      end
      TRIP_TOWARD: begin
        run_d  = 1'b1;
        aux_d  = 1'b1;
        dpol_d = dsign_d;
      end
      INTEGRATE: begin
        run_d  = 1'b1;
        dpol_d = dsign_d;
      end
      RAMP: begin
        run_d  = 1'b1;
        aux_d  = 1'b1;
        dpol_d = dsign_d;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_q  <= IDLE;
      sc_q    <= '0;
      zc_q    <= '0;
      np_q    <= '0;
      armed_q <= 1'b0;
      cnt_q   <= '0;
      sr_q    <= '0;
      cfg_q   <= '0;
      start_q <= 1'b0;
      sgn_q   <= 1'b0;
      dsign_q <= 1'b0;
      {m1_1, m0_1, m1_2, m0_2, m1_3, m0_3} <= '0;
      {pre3, pre2, pre1} <= '0;
      dpol <= 1'b0;
      aux  <= 1'b0;
      run  <= 1'b0;
      lb   <= 1'b0;
      tin  <= 1'b0;
      {sel1, sel0} <= '0;
      cen  <= 1'b0;
      sdo  <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
    end else begin
      step_q  <= step_d;
      sc_q    <= sc_d;
      zc_q    <= zc_d;
      np_q    <= np_d;
      armed_q <= armed_d;
      cnt_q   <= cnt_d;
      sr_q    <= sr_d;
      cfg_q   <= cfg_d;
      start_q <= start;
      sgn_q   <= sgn;
      dsign_q <= dsign_d;
      {m1_1, m0_1} <= mode1_d;
      {m1_2, m0_2} <= mode2_d;
      {m1_3, m0_3} <= mode3_d;
      {pre3, pre2, pre1} <= pre_d;
      dpol <= dpol_d;
      aux  <= aux_d;
      run  <= run_d;
      lb   <= lb_d;
      tin  <= tin_d;
      {sel1, sel0} <= sel_d;
      cen  <= cen_d;
      sdo  <= sr_d[7];
      done <= done_d;
      pass <= pass_d;    // this phase's count in its band; three phases a start come with the sequencer
    end
  end

endmodule
