// ----------------------------------------------------------------------------
// pll_ctrl.sv     start-up, calibration, lock detect and registers
// ----------------------------------------------------------------------------
module pll_ctrl #(
  parameter int TRIM_TARGET    = 72,    // count difference that code 16 + TRIM_OFFSET suits, below 256
  parameter int TRIM_OFFSET    = 6,     // DN-side pulse gain over DC current, as a code offset
  parameter int PD_HOLD_CYCLES = 16     // shortest power-down, below 1024
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        up,
  input  logic        dn,
  input  logic [2:0]  bus_addr,
  input  logic        bus_write,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic [3:0]  band,
  output logic [5:0]  icp,
  output logic [1:0]  ratio,
  output logic        pd,
  output logic        en,
  output logic        test_up,
  output logic        test_dn,
  output logic        preset,
  output logic        bypass,
  output logic        lock
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------
  localparam int POWER_UP_CYCLES = 64;
  localparam int SEARCH_WINDOW   = 32;
  localparam int TRIM_WINDOW     = 192;
  localparam int LOCK_WINDOW     = 32;
  localparam int LOCK_RUN        = 4;
  localparam int CAL_TIMEOUT     = 1000;
  localparam int BAND_SETTLE     = 4;
  localparam int TRIM_SETTLE     = 16;
  localparam int PRESET_SETTLE   = 32;
  localparam int TARGET_COUNT    = 32;
  localparam int TRIM_CODE       = 16;
  localparam int CODE_MAX        = 63;

  localparam logic [12:0] TRIM_LIMIT = 13'(2 * TRIM_CODE * TRIM_TARGET);

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_STATUS  = 3'd1;
  localparam logic [2:0] ADDR_BAND    = 3'd2;
  localparam logic [2:0] ADDR_ICP     = 3'd3;
  localparam logic [2:0] ADDR_COUNT   = 3'd4;

  localparam logic [2:0] OFF      = 3'd0;
  localparam logic [2:0] POWER_UP = 3'd1;
  localparam logic [2:0] SEARCH   = 3'd2;
  localparam logic [2:0] TRIM     = 3'd3;
  localparam logic [2:0] ACQUIRE  = 3'd4;
  localparam logic [2:0] LOCKED   = 3'd5;

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------
  logic [1:0] ref_reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign reset_n = ref_reset_sync[1];

  // --------------------------------------------------------------------------
  // Feedback counter, fb domain
  // --------------------------------------------------------------------------
  logic [1:0] fb_reset_sync;
  logic       fb_reset_n;
  logic [9:0] fb_binary;
  logic [9:0] fb_binary_next;
  logic [9:0] fb_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign fb_reset_n     = fb_reset_sync[1];
  assign fb_binary_next = fb_binary + 10'd1;

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end

  // --------------------------------------------------------------------------
  // Falling-edge samplers
  // --------------------------------------------------------------------------
  // The count and the detector outputs are taken on the falling edge of ref,
  // half a period from the locked fb edge, so that a locked count is exact.
  logic [9:0] gray_meta, gray_sync;
  logic [2:0] up_samples, dn_samples;
  logic [9:0] fb_count;
  logic       slip;

  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      gray_meta  <= '0;
      gray_sync  <= '0;
      up_samples <= '0;
      dn_samples <= '0;
    end else begin
      gray_meta  <= fb_gray;
      gray_sync  <= gray_meta;
      up_samples <= {up_samples[1:0], up};
      dn_samples <= {dn_samples[1:0], dn};
    end

  always_comb
    for (int i = 0; i < 10; i++) fb_count[i] = ^(gray_sync >> i);

  assign slip = (up_samples[1] & up_samples[2]) | (dn_samples[1] & dn_samples[2]);

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------
  logic       pd_request, bypass_bit, auto_recal;
  logic [1:0] ratio_bit;
  logic [3:0] band_forced;
  logic       band_override;
  logic [5:0] icp_forced;
  logic       icp_override;
  logic       start_request, ratio_changed;
  logic       control_write, control_accepted;

  assign control_write    = bus_write && bus_addr == ADDR_CONTROL;
  assign control_accepted = control_write && bus_wdata[3:2] != 2'd3;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      pd_request    <= 1'b1;
      bypass_bit    <= 1'b0;
      ratio_bit     <= 2'd2;
      auto_recal    <= 1'b1;
      band_forced   <= 4'd8;
      band_override <= 1'b0;
      icp_forced    <= 6'd32;
      icp_override  <= 1'b0;
      start_request <= 1'b0;
      ratio_changed <= 1'b0;
    end else begin
      start_request <= control_accepted && bus_wdata[4];
      ratio_changed <= control_accepted && bus_wdata[3:2] != ratio_bit;

      if (control_accepted) begin
        pd_request <= bus_wdata[0];
        bypass_bit <= bus_wdata[1];
        ratio_bit  <= bus_wdata[3:2];
        auto_recal <= bus_wdata[5];
      end

      if (bus_write && bus_addr == ADDR_BAND) begin
        band_forced   <= bus_wdata[3:0];
        band_override <= bus_wdata[4];
      end

      if (bus_write && bus_addr == ADDR_ICP) begin
        icp_forced   <= bus_wdata[5:0];
        icp_override <= bus_wdata[6];
      end
    end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  logic [2:0]  state;
  logic [9:0]  timer;
  logic        measuring;
  logic [9:0]  window_start;
  logic [9:0]  window_count;
  logic        window_slip;
  logic [2:0]  search_step;
  logic [3:0]  band_trial, band_result;
  logic [9:0]  trial_count;
  logic [1:0]  trim_step;
  logic [9:0]  count_up;
  logic [5:0]  icp_result;
  logic [6:0]  trim_count;
  logic [17:0] trim_sum;
  logic [10:0] trim_step_size;
  logic [1:0]  exact_run;
  logic [9:0]  acquire_timer;
  logic        locked, lol, cal_fail;
  logic [9:0]  pd_hold;

  logic        window_end, restart, lost;
  logic [9:0]  count_now;
  logic [9:0]  distance_trial, distance_now;
  logic        top_checked;
  logic [10:0] trim_difference;

  assign window_end = measuring && timer == 10'd0;
  assign count_now  = fb_count - window_start;
  assign restart    = start_request || ratio_changed;
  assign lost       = state == LOCKED && (slip || (window_end && count_now != 10'(TARGET_COUNT)));

  assign distance_trial  = trial_count > 10'(TARGET_COUNT) ? trial_count - 10'(TARGET_COUNT)
                                                            : 10'(TARGET_COUNT) - trial_count;
  assign distance_now    = count_now > 10'(TARGET_COUNT) ? count_now - 10'(TARGET_COUNT)
                                                          : 10'(TARGET_COUNT) - count_now;
  assign trim_difference = {1'b0, count_up} - {1'b0, count_now};

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state          <= OFF;
      timer          <= '0;
      measuring      <= 1'b0;
      window_start   <= '0;
      window_count   <= '0;
      window_slip    <= 1'b0;
      search_step    <= '0;
      band_trial     <= 4'd8;
      band_result    <= 4'd8;
      trial_count    <= '0;
      top_checked    <= 1'b0;
      trim_step      <= '0;
      count_up       <= '0;
      icp_result     <= 6'd32;
      trim_count     <= '0;
      trim_sum       <= '0;
      trim_step_size <= '0;
      exact_run      <= '0;
      acquire_timer  <= '0;
      locked         <= 1'b0;
      lol            <= 1'b0;
      cal_fail       <= 1'b0;
      pd_hold        <= '0;
    end else begin

      // window timing
      if (timer != 10'd0) timer <= timer - 10'd1;
      if (measuring && slip) window_slip <= 1'b1;
      if (window_end) window_count <= count_now;
      if (!measuring && timer == 10'd0 && state != OFF && state != POWER_UP
          && !(state == TRIM && trim_step == 2'd2)) begin
        measuring    <= 1'b1;
        window_start <= fb_count;
        window_slip  <= 1'b0;
        timer        <= 10'(state == TRIM ? TRIM_WINDOW - 1 : SEARCH_WINDOW - 1);
      end

      // power-down request wins
      // pd stays asserted for PD_HOLD_CYCLES after any request, however short.
      // The oscillator's fast-start timer empties within 0.1 us of pd rising,
      // and the start-up bench runs pulses from 0.3 us up.
      if (pd_request) begin
        state     <= OFF;
        measuring <= 1'b0;
        locked    <= 1'b0;
        lol       <= 1'b0;
        cal_fail  <= 1'b0;
        if (pd_hold != 10'(PD_HOLD_CYCLES)) pd_hold <= pd_hold + 10'd1;

      // restart from the band search
      end else if ((restart && state != OFF && state != POWER_UP) || (lost && auto_recal)) begin
        state         <= band_override ? (icp_override ? ACQUIRE : TRIM) : SEARCH;
        timer         <= 10'(PRESET_SETTLE);
        measuring     <= 1'b0;
        search_step   <= '0;
        band_trial    <= 4'd8;
        trim_step     <= '0;
        exact_run     <= '0;
        locked        <= 1'b0;
        cal_fail      <= 1'b0;
        acquire_timer <= '0;
        if (lost) lol <= 1'b1;
        if (start_request) lol <= 1'b0;

      end else begin
        if (start_request) begin
          lol      <= 1'b0;
          cal_fail <= 1'b0;
        end

        case (state)
          OFF: begin
            if (pd_hold != 10'(PD_HOLD_CYCLES)) pd_hold <= pd_hold + 10'd1;
            else begin
              state   <= POWER_UP;
              timer   <= 10'(POWER_UP_CYCLES);
              pd_hold <= '0;
            end
          end

          POWER_UP: begin
            if (timer == 10'd0) begin
              state         <= band_override ? (icp_override ? ACQUIRE : TRIM) : SEARCH;
              timer         <= 10'(band_override ? TRIM_SETTLE : BAND_SETTLE);
              search_step   <= '0;
              band_trial    <= 4'd8;
              trim_step     <= '0;
              exact_run     <= '0;
              acquire_timer <= '0;
            end
          end

          // binary search, then one window on the neighbour
          SEARCH: begin
            if (window_end) begin
              measuring <= 1'b0;
              timer     <= 10'(BAND_SETTLE);
              if (search_step < 3'd3) begin
                band_trial <= (count_now > 10'(TARGET_COUNT) ? band_trial & ~(4'd8 >> search_step)
                                                             : band_trial)
                              | (4'd4 >> search_step);
                search_step <= search_step + 3'd1;
              end else if (search_step == 3'd3) begin
                trial_count <= count_now;
                band_result <= band_trial;
                // band 15 has no upper neighbour, so band 14 is measured and loses
                if (count_now > 10'(TARGET_COUNT)) band_trial <= band_trial - 4'd1;
                else if (band_trial == 4'd15)      band_trial <= 4'd14;
                else                               band_trial <= band_trial + 4'd1;
                top_checked <= count_now <= 10'(TARGET_COUNT) && band_trial == 4'd15;
                search_step <= 3'd4;
              end else begin
                // A tie goes to the neighbour, which lies towards the target
                // unless the trial was band 15 read slow.
                if (distance_now < distance_trial
                    || (distance_now == distance_trial && !top_checked))
                  band_result <= band_trial;
                state         <= icp_override ? ACQUIRE : TRIM;
                timer         <= 10'(icp_override ? 0 : TRIM_SETTLE);
                trim_step     <= '0;
                exact_run     <= '0;
                acquire_timer <= '0;
              end
            end
          end

          // pump forced up, then down, then the code
          TRIM: begin
            // code = round(16 x TRIM_TARGET / difference) - TRIM_OFFSET by
            // repeated addition, one step a cycle, to keep a divider out of the
            // block.  The offset carries the pump's pulse gain on the DN side,
            // where the loop locks, which exceeds its DC current by a nearly
            // fixed current rather than a ratio.
            if (trim_step == 2'd2) begin
              if (trim_sum <= 18'(TRIM_LIMIT) && trim_count != 7'(CODE_MAX + TRIM_OFFSET)) begin
                trim_count <= trim_count + 7'd1;
                trim_sum   <= trim_sum + {7'd0, trim_step_size};
              end else begin
                if (trim_count <= 7'(TRIM_OFFSET)) icp_result <= 6'd1;
                else                               icp_result <= 6'(trim_count - 7'(TRIM_OFFSET));
                state         <= ACQUIRE;
                timer         <= '0;
                exact_run     <= '0;
                acquire_timer <= '0;
              end
            end else if (window_end) begin
              measuring <= 1'b0;
              timer     <= 10'(TRIM_SETTLE);
              if (trim_step == 2'd0) begin
                count_up  <= count_now;
                trim_step <= 2'd1;
              end else begin
                trim_step <= 2'd2;
                if (trim_difference[10] || trim_difference == 11'd0) begin
                  trim_count     <= 7'(CODE_MAX + TRIM_OFFSET);
                  trim_sum       <= '1;
                  trim_step_size <= '0;
                end else begin
                  trim_count     <= '0;
                  trim_sum       <= {7'd0, trim_difference};
                  trim_step_size <= {trim_difference[9:0], 1'b0};
                end
              end
            end
          end

          // loop closed, four exact windows claim lock
          ACQUIRE, LOCKED: begin
            if (state == ACQUIRE) begin
              if (acquire_timer != 10'(CAL_TIMEOUT)) acquire_timer <= acquire_timer + 10'd1;
              else if (!cal_fail)                    cal_fail      <= 1'b1;
            end

            if (window_end) begin
              window_start <= fb_count;
              window_slip  <= 1'b0;
              timer        <= 10'(LOCK_WINDOW - 1);
            end

            if (lost) begin
              lol           <= 1'b1;
              locked        <= 1'b0;
              state         <= ACQUIRE;
              exact_run     <= '0;
              acquire_timer <= '0;
            end else if (window_end && state == ACQUIRE) begin
              if (count_now == 10'(TARGET_COUNT) && !window_slip && !slip) begin
                if (exact_run == 2'(LOCK_RUN - 1)) begin
                  exact_run <= '0;
                  locked    <= 1'b1;
                  state     <= LOCKED;
                end else begin
                  exact_run <= exact_run + 2'd1;
                end
              end else begin
                exact_run <= '0;
              end
            end
          end

          default: state <= OFF;
        endcase
      end
    end

  // --------------------------------------------------------------------------
  // Outputs to the analog blocks
  // --------------------------------------------------------------------------
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      pd      <= 1'b1;
      en      <= 1'b0;
      preset  <= 1'b0;
      test_up <= 1'b0;
      test_dn <= 1'b0;
      band    <= 4'd8;
      icp     <= 6'd32;
      ratio   <= 2'd2;
      bypass  <= 1'b0;
      lock    <= 1'b0;
    end else begin
      pd      <= state == OFF;
      en      <= state == ACQUIRE || state == LOCKED;
      preset  <= state == POWER_UP || state == SEARCH || state == TRIM;
      test_up <= state == TRIM && trim_step == 2'd0;
      test_dn <= state == TRIM && trim_step == 2'd1;
      band    <= band_override ? band_forced : state == SEARCH ? band_trial : band_result;
      icp     <= icp_override ? icp_forced : state == TRIM ? 6'(TRIM_CODE) : icp_result;
      ratio   <= ratio_bit;
      bypass  <= bypass_bit;
      lock    <= locked;
    end

  // --------------------------------------------------------------------------
  // Register read
  // --------------------------------------------------------------------------
  always_comb
    case (bus_addr)
      ADDR_CONTROL: bus_rdata = {10'd0, auto_recal, 1'b0, ratio_bit, bypass_bit, pd_request};
      ADDR_STATUS:  bus_rdata = {10'd0, state, cal_fail, lol, locked};
      ADDR_BAND:    bus_rdata = {11'd0, band_override, band};
      ADDR_ICP:     bus_rdata = {9'd0, icp_override, icp};
      ADDR_COUNT:   bus_rdata = {6'd0, window_count};
      default:      bus_rdata = 16'd0;
    endcase

endmodule
