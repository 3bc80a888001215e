// putik receive training control

module putik_rx_control
  import putik_rx_pkg::*;
#(
  // The DAC steps about 2 mV a code, so 15 codes move a threshold about 30 mV.
  parameter int WAKE_OFFSET_CODES = 15,
  parameter int EYE_MARGIN_CODES = 7,
  parameter int SCAN_WORDS = 16,
  parameter int TRIM_LIMIT = 1024,
  parameter int PRBS_LIMIT = 4096,
  parameter int SWEEP_LIMIT = 3072,
  parameter int RETRIM_LIMIT = 6144,
  parameter int ALIGN_LIMIT = 1024
) (
  input  logic        clk_local,
  input  logic        local_rst_n,

  output logic        request,
  output logic [2:0]  command,
  input  logic        done,
  input  logic        ack_seen,
  input  logic [7:0]  ones_e,
  input  logic [7:0]  ones_o,
  input  logic [7:0]  errors_e,
  input  logic [7:0]  errors_o,

  output logic [5:0]  trim_e,
  output logic [5:0]  trim_o,
  output logic [5:0]  dly_e,
  output logic [5:0]  dly_o,

  input  logic        offset_sync,
  input  logic        monitor_fire,
  input  logic        track_up,
  input  logic        track_down,
  output logic        link_up,
  output logic        trained,
  output logic [12:0] flag_set
);

  typedef enum logic [4:0] {
    C_START, C_HIGH, C_LOW, C_SAR, C_WAIT_PRBS, C_SWEEP, C_SEARCH,
    C_QUIET, C_RETRIM, C_ALIGN, C_TRAINED, C_HALT, C_RECHECK, C_MARGIN
  } control_state_t;

  control_state_t control_state;

  // A positive shift lowers the threshold, towards deciding 1.
  function automatic logic [5:0] trim_shifted(input logic [5:0] code, input int shift);
    logic signed [6:0] value;
    value = code[5] ? -$signed({2'b00, code[4:0]}) : $signed({2'b00, code[4:0]});
    value = value + 7'(shift);
    if (value < -7'sd31) value = -7'sd31;
    if (value > 7'sd31) value = 7'sd31;
    trim_shifted = (value < 0) ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
  endfunction

  function automatic logic [5:0] toward_zero(input logic [5:0] code);
    toward_zero = trim_shifted(code, -WAKE_OFFSET_CODES);
  endfunction

  logic [12:0] timer;
  logic [12:0] limit;
  logic [5:0]  held_e, held_o;
  logic [5:0]  trial_e, trial_o;
  logic [2:0]  sar_bit;
  logic        second_trim;
  logic [2:0]  step_wait;
  logic [63:0] bad_e, bad_o;
  logic [6:0]  code;
  logic        step_flagged, repeatable;
  logic        timeout, repeat_step;
  logic        recheck_busy, recheck_e, recheck_o;
  logic        lonely_e, lonely_o;

  // search state
  logic        search_odd, search_choose;
  logic        in_run, run_bounded;
  logic [5:0]  run_start;
  logic [6:0]  longest;
  logic [5:0]  best_centre, best_score, even_centre, odd_centre;
  logic [5:0]  best_before, best_last, even_before, even_last;
  logic [5:0]  margin_steps, moved_e, moved_o, eye_code;
  int          trim_shift;
  logic        eye_search, margin_low, margin_end, beyond_e, beyond_o;
  logic        best_found;
  logic [5:0]  centre;
  logic [5:0]  score;
  logic [6:0]  run_length;
  logic        failing;
  logic [5:0]  next_e, next_o, probe;

  // step time-outs
  always_comb
    case (control_state)
      C_START, C_HIGH, C_LOW: limit = 13'(TRIM_LIMIT);
      C_SAR:                  limit = second_trim ? 13'(RETRIM_LIMIT) : 13'(TRIM_LIMIT);
      C_WAIT_PRBS:            limit = 13'(PRBS_LIMIT);
      C_SWEEP, C_RECHECK, C_SEARCH, C_MARGIN: limit = 13'(SWEEP_LIMIT);
      C_QUIET, C_RETRIM:      limit = 13'(RETRIM_LIMIT);
      C_ALIGN:                limit = 13'(ALIGN_LIMIT);
      default:                limit = '1;
    endcase

  // next SAR trial
  always_comb begin
    next_e = trial_e;
    next_o = trial_o;
    if (sar_bit == 3'd5) begin
      next_e[5] = ones_e > 8'd32;
      next_o[5] = ones_o > 8'd32;
    end else begin
      if ((ones_e > 8'd32) != trial_e[5]) next_e[sar_bit] = 1'b0;
      if ((ones_o > 8'd32) != trial_o[5]) next_o[sar_bit] = 1'b0;
    end
    probe = (sar_bit == 3'd0) ? 6'd0 : 6'd1 << (sar_bit - 1'b1);
  end

  // held trims moved by the margin in the margin checks, and towards deciding 0 elsewhere
  always_comb begin
    if (control_state == C_MARGIN)
      trim_shift = EYE_MARGIN_CODES;
    else if (control_state == C_SEARCH && !eye_search)
      trim_shift = -EYE_MARGIN_CODES;
    else
      trim_shift = -WAKE_OFFSET_CODES;
    moved_e = trim_shifted(held_e, trim_shift);
    moved_o = trim_shifted(held_o, trim_shift);
  end

  // a failing code between two passing ones, for codes 1 to 62
  assign lonely_e = bad_e[code[5:0]] && !bad_e[code[5:0] - 1'b1] && !bad_e[code[5:0] + 1'b1];
  assign lonely_o = bad_o[code[5:0]] && !bad_o[code[5:0] - 1'b1] && !bad_o[code[5:0] + 1'b1];

  // steps that a monitor flag fails and that are measured again
  assign repeatable = control_state == C_HIGH || control_state == C_LOW || control_state == C_SAR
                      || control_state == C_WAIT_PRBS || control_state == C_SWEEP
                      || control_state == C_RECHECK || control_state == C_MARGIN
                      || control_state == C_QUIET;

  // run of error-free codes ending here
  always_comb begin
    failing    = (code == 7'd64) || (search_odd ? bad_o[code[5:0]] : bad_e[code[5:0]]);
    run_length = code - {1'b0, run_start};
    centre     = 6'((code - 7'd1 + {1'b0, run_start}) >> 1);
    if (search_odd)
      score = (centre > even_centre) ? centre - even_centre : even_centre - centre;
    else
      score = (centre < 6'd63 - centre) ? centre : 6'd63 - centre;

    // The eye walk ends at the last margin step and takes the later of two middle codes, because
    // the error rate falls more gently on the early side of the eye at the slow corners.
    if (eye_search) begin
      failing = failing || code > {1'b0, margin_steps};
      centre  = centre + 6'(!run_length[0]);
    end

    // delay code of the eye walk's choice, or the first choice where no step passed
    if (longest == 0)
      eye_code = search_odd ? odd_centre : even_centre;
    else
      eye_code = (search_odd ? best_before : even_before) + best_centre;
  end

  assign margin_end = dly_e > even_last && dly_o > best_last;

  // A step that runs out of time halts the control, and a step that a monitor flag failed is
  // asked for again. Either takes precedence over the state's own step.
  assign timeout     = timer == limit && control_state != C_TRAINED && control_state != C_HALT;
  assign repeat_step = done && repeatable && (step_flagged || monitor_fire);

  // status events, each held by the status block
  always_comb begin
    flag_set = '0;
    flag_set[CLOCK_LOST] = monitor_fire;
    if (timeout)
      case (control_state)
        C_START, C_HIGH, C_LOW: flag_set[TRIM_TIMEOUT] = 1'b1;
        C_SAR:       flag_set[second_trim ? RETRIM_TIMEOUT : TRIM_TIMEOUT] = 1'b1;
        C_WAIT_PRBS: flag_set[PRBS_TIMEOUT] = 1'b1;
        C_SWEEP, C_RECHECK, C_SEARCH, C_MARGIN: flag_set[SWEEP_TIMEOUT] = 1'b1;
        C_QUIET, C_RETRIM: flag_set[RETRIM_TIMEOUT] = 1'b1;
        C_ALIGN:     flag_set[ALIGN_TIMEOUT] = 1'b1;
        default: ;
      endcase
    else if (repeat_step)
      flag_set[STEP_REPEATED] = 1'b1;
    else
      case (control_state)
        C_HIGH:   flag_set[RESTART] = done && (ones_e != 8'(8 * SCAN_WORDS) || ones_o != 8'(8 * SCAN_WORDS));
        C_LOW:    flag_set[RESTART] = done && (ones_e != 8'd0 || ones_o != 8'd0);
        C_SEARCH: flag_set[NO_EYE]  = code == 7'd64 && !search_choose && !eye_search && longest == 0;
        C_ALIGN:  flag_set[TRAINED] = done;
        default: ;
      endcase
  end

  assign link_up = control_state == C_ALIGN || control_state == C_TRAINED;
  assign trained = control_state == C_TRAINED;

  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      control_state <= C_START;
      timer         <= '0;
      request       <= 1'b0;
      command       <= '0;
      trim_e        <= 6'd31;
      trim_o        <= 6'd31;
      dly_e         <= 6'd32;
      dly_o         <= 6'd32;
      held_e        <= '0;
      held_o        <= '0;
      trial_e       <= '0;
      trial_o       <= '0;
      sar_bit       <= '0;
      second_trim   <= 1'b0;
      step_wait     <= '0;
      bad_e         <= '0;
      bad_o         <= '0;
      code          <= '0;
      search_odd    <= 1'b0;
      search_choose <= 1'b0;
      in_run        <= 1'b0;
      run_bounded   <= 1'b0;
      run_start     <= '0;
      longest       <= '0;
      best_centre   <= '0;
      best_score    <= '0;
      even_centre   <= '0;
      odd_centre    <= '0;
      best_before   <= '0;
      best_last     <= '0;
      even_before   <= '0;
      even_last     <= '0;
      eye_search    <= 1'b0;
      margin_low    <= 1'b0;
      beyond_e      <= 1'b0;
      beyond_o      <= 1'b0;
      margin_steps  <= '0;
      best_found    <= 1'b0;
      step_flagged  <= 1'b0;
      recheck_busy  <= 1'b0;
      recheck_e     <= 1'b0;
      recheck_o     <= 1'b0;
    end else begin
      timer <= timer + 1'b1;

      // A monitor flag while a step is under way fails the step: it is asked for again with the
      // same codes, and its own status bit is set.
      if (monitor_fire && request != ack_seen) step_flagged <= 1'b1;
      if (done) step_flagged <= 1'b0;

      if (timeout)
        control_state <= C_HALT;
      else if (repeat_step)
        request <= !request;
      else
      case (control_state)
        // Check that the extreme trims read all ones and all zeros while both lines step 4 codes
        // a cycle, so that the scan crosses the whole line and samples on the pulses of an active
        // channel as well as between them. The odd line runs 2 codes behind the even one.
        C_START: begin
          trim_e  <= 6'd31;
          trim_o  <= 6'd31;
          dly_e   <= 6'd0;
          dly_o   <= 6'd62;
          command <= CMD_SCAN;
          request <= !request;
          control_state <= C_HIGH;
        end

        C_HIGH:
          if (done) begin
            if (ones_e != 8'(8 * SCAN_WORDS) || ones_o != 8'(8 * SCAN_WORDS))
              control_state <= C_HALT;
            else begin
              trim_e  <= 6'd63;
              trim_o  <= 6'd63;
              dly_e   <= 6'd0;
              dly_o   <= 6'd62;
              request <= !request;
              control_state <= C_LOW;
            end
          end else begin
            dly_e <= dly_e + 6'd4;
            dly_o <= dly_o + 6'd4;
          end

        C_LOW:
          if (done) begin
            if (ones_e != 8'd0 || ones_o != 8'd0)
              control_state <= C_HALT;
            else begin
              dly_e   <= 6'd32;
              dly_o   <= 6'd32;
              command <= CMD_MEASURE;
              trial_e <= '0;
              trial_o <= '0;
              trim_e  <= '0;
              trim_o  <= '0;
              sar_bit <= 3'd5;
              request <= !request;
              timer   <= '0;
              control_state <= C_SAR;
            end
          end else begin
            dly_e <= dly_e + 6'd4;
            dly_o <= dly_o + 6'd4;
          end

        // sign from the zero code, then keep each magnitude bit while the decision holds the sign
        C_SAR:
          if (done) begin
            if (sar_bit == 3'd0) begin
              held_e <= next_e;
              held_o <= next_o;
              trim_e <= toward_zero(next_e);
              trim_o <= toward_zero(next_o);
              timer  <= '0;
              if (second_trim) begin
                trim_e  <= next_e;
                trim_o  <= next_o;
                command <= CMD_ALIGN;
                request <= !request;
                control_state <= C_ALIGN;
              end else begin
                dly_e     <= '0;
                dly_o     <= '0;
                step_wait <= '0;
                command   <= CMD_WATCH;
                request   <= !request;
                control_state <= C_WAIT_PRBS;
              end
            end else begin
              trial_e <= next_e | probe;
              trial_o <= next_o | probe;
              trim_e  <= next_e | probe;
              trim_o  <= next_o | probe;
              sar_bit <= sar_bit - 1'b1;
              request <= !request;
            end
          end

        // step both lines across the whole range every eight words until a one is seen
        C_WAIT_PRBS:
          if (done) begin
            trim_e  <= held_e;
            trim_o  <= held_o;
            dly_e   <= '0;
            dly_o   <= '0;
            code    <= '0;
            command <= CMD_CHECK;
            request <= !request;
            timer   <= '0;
            control_state <= C_SWEEP;
          end else begin
            step_wait <= step_wait + 1'b1;
            if (step_wait == 3'd7) begin
              dly_e <= dly_e + 6'd4;
              dly_o <= dly_o + 6'd4;
            end
          end

        // run both checkers at every code of both lines
        C_SWEEP:
          if (done) begin
            bad_e[code[5:0]] <= errors_e != 0;
            bad_o[code[5:0]] <= errors_o != 0;
            if (code == 7'd63) begin
              code          <= 7'd1;
              recheck_busy  <= 1'b0;
              control_state <= C_RECHECK;
            end else begin
              code    <= code + 1'b1;
              dly_e   <= code[5:0] + 1'b1;
              dly_o   <= code[5:0] + 1'b1;
              request <= !request;
            end
          end

        // Measure again each code that failed between two passing codes of the same line, because
        // a few cycles lost by the forwarded clock throw both checkers out of step for about seven
        // bits, and one such code would split an error-free run.
        C_RECHECK:
          if (!recheck_busy) begin
            if (code == 7'd63) begin
              code          <= '0;
              search_odd    <= 1'b0;
              search_choose <= 1'b0;
              in_run        <= 1'b0;
              longest       <= '0;
              best_found    <= 1'b0;
              control_state <= C_SEARCH;
            end else if (lonely_e || lonely_o) begin
              dly_e        <= code[5:0];
              dly_o        <= code[5:0];
              recheck_e    <= lonely_e;
              recheck_o    <= lonely_o;
              recheck_busy <= 1'b1;
              request      <= !request;
            end else
              code <= code + 1'b1;
          end else if (done) begin
            if (recheck_e) bad_e[code[5:0]] <= errors_e != 0;
            if (recheck_o) bad_o[code[5:0]] <= errors_o != 0;
            recheck_busy <= 1'b0;
            code         <= code + 1'b1;
          end

        // Walk the codes twice for each amplifier, first for the longest run with a failing code
        // at each end, then for the run to keep among those at least three quarters as long. The
        // odd amplifier keeps the run nearest the even code among those at least half as long,
        // because a run one UI away breaks the deserialiser's framing, and noise can split the
        // near run into shorter pieces than the far one. After the margin checks one more walk for
        // each amplifier takes the centre of the longest run of steps that passed at both margins,
        // or keeps the first choice where none did.
        C_SEARCH: begin
          if (!failing) begin
            if (!in_run) begin
              in_run      <= 1'b1;
              run_start   <= code[5:0];
              run_bounded <= code != 0 || eye_search;
            end
          end else if (in_run) begin
            in_run <= 1'b0;
            if (run_bounded && code != 7'd64) begin
              if (!search_choose) begin
                if (run_length > longest) begin
                  longest     <= run_length;
                  best_centre <= centre;
                end
              end else if (search_odd ? {run_length, 1'b0} >= longest : {run_length, 2'b00} >= longest * 3) begin
                if (!best_found || (search_odd ? score < best_score : score > best_score)) begin
                  best_found  <= 1'b1;
                  best_score  <= score;
                  best_centre <= centre;
                  best_before <= run_start - 1'b1;
                  best_last   <= 6'(code - 7'd1);
                end
              end
            end
          end

          if (code != 7'd64) code <= code + 1'b1;
          else begin
            code   <= '0;
            in_run <= 1'b0;
            if (eye_search && !search_odd) begin
              dly_e      <= eye_code;
              search_odd <= 1'b1;
              longest    <= '0;
            end else if (eye_search) begin
              dly_o   <= eye_code;
              trim_e  <= moved_e;
              trim_o  <= moved_o;
              command <= CMD_QUIET;
              request <= !request;
              timer   <= '0;
              control_state <= C_QUIET;
            end else if (!search_choose) begin
              if (longest == 0) control_state <= C_HALT;
              search_choose <= 1'b1;
              best_found    <= 1'b0;
            end else if (!search_odd) begin
              even_centre   <= best_centre;
              even_before   <= best_before;
              even_last     <= best_last;
              dly_e         <= best_centre;
              search_odd    <= 1'b1;
              search_choose <= 1'b0;
              longest       <= '0;
            end else begin
              odd_centre <= best_centre;
              trim_e     <= moved_e;
              trim_o     <= moved_o;
              dly_e      <= even_before;
              dly_o      <= best_before;
              code       <= '0;
              beyond_e   <= 1'b0;
              beyond_o   <= 1'b0;
              margin_low <= 1'b0;
              request    <= !request;
              control_state <= C_MARGIN;
            end
          end
        end

        // Check each line again from one code before its chosen run to one code after it, with
        // both thresholds raised and then lowered by the margin, the results kept by step so that
        // both lines share one index. A line that has reached the code after its run holds it, and
        // its later steps record a failure until the other line ends. A step passes where both
        // checks are clean.
        C_MARGIN:
          if (done) begin
            if (!margin_low || errors_e != 0 || beyond_e) bad_e[code[5:0]] <= errors_e != 0 || beyond_e;
            if (!margin_low || errors_o != 0 || beyond_o) bad_o[code[5:0]] <= errors_o != 0 || beyond_o;
            if (dly_e > even_last) beyond_e <= 1'b1;
            if (dly_o > best_last) beyond_o <= 1'b1;
            if (!margin_end) begin
              if (dly_e <= even_last) dly_e <= dly_e + 1'b1;
              if (dly_o <= best_last) dly_o <= dly_o + 1'b1;
              code    <= code + 1'b1;
              request <= !request;
            end else if (!margin_low) begin
              trim_e     <= moved_e;
              trim_o     <= moved_o;
              dly_e      <= even_before;
              dly_o      <= best_before;
              code       <= '0;
              beyond_e   <= 1'b0;
              beyond_o   <= 1'b0;
              margin_low <= 1'b1;
              request    <= !request;
            end else begin
              margin_steps  <= code[5:0];
              code          <= '0;
              search_odd    <= 1'b0;
              search_choose <= 1'b0;
              in_run        <= 1'b0;
              longest       <= '0;
              eye_search    <= 1'b1;
              control_state <= C_SEARCH;
            end
          end

        // trim again at the chosen codes once the second quiet window starts
        C_QUIET:
          if (done) begin
            second_trim <= 1'b1;
            trial_e <= '0;
            trial_o <= '0;
            trim_e  <= '0;
            trim_o  <= '0;
            sar_bit <= 3'd5;
            command <= CMD_MEASURE;
            request <= !request;
            control_state <= C_SAR;
          end

        C_ALIGN:
          if (done) control_state <= C_TRAINED;

        // move the held codes towards 0 while the link idles, and follow the tracker
        C_TRAINED: begin
          trim_e <= offset_sync ? moved_e : held_e;
          trim_o <= offset_sync ? moved_o : held_o;
          if (track_up) begin
            dly_e <= dly_e + 1'b1;
            dly_o <= dly_o + 1'b1;
          end else if (track_down) begin
            dly_e <= dly_e - 1'b1;
            dly_o <= dly_o - 1'b1;
          end
        end

        default: ;
      endcase
    end

endmodule