// Reuna PLL controller

module reuna_ctrl (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       amp_ok,
  input  logic       in_window,
  input  logic       vt_low,
  input  logic       vt_high,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic [3:0] band,
  output logic [4:0] bias,
  output logic [1:0] icp,
  output logic       cal,
  output logic       hold,
  output logic       lock
);

  localparam int         CountWidth  = 10;
  localparam int         Window      = 192;
  // Kvco at 5.0 GHz is 174 to 264 MHz/V in every band, so one pump code serves them all. Code 1 keeps every
  // lock point of the loop model at 3.0 to 4.6 MHz and 62 degrees or more at every corner, where code 0
  // falls to 2.0 MHz at ss_hot and code 2 passes 5 MHz at ff_cold.
  localparam logic [1:0] PumpCode    = 2'd1;
  localparam logic [1:0] IcpDefault  = PumpCode;
  localparam logic [4:0] BiasTop     = 5'd31;
  localparam logic [3:0] BandStart   = 4'd8;
  localparam logic [8:0] BiasWait    = 9'd80;
  localparam logic [8:0] AmpWait     = 9'd16;
  localparam logic [8:0] BandSettle  = 9'd8;
  localparam logic [8:0] PumpDelay   = 9'd2;
  localparam logic [8:0] LockTimeout = 9'd313;   // 4 us of clk_logic
  localparam logic [2:0] RecheckMax  = 3'd4;

  // Register addresses
  localparam logic [2:0] AddrCtrl    = 3'd0;
  localparam logic [2:0] AddrBand    = 3'd1;
  localparam logic [2:0] AddrBias    = 3'd2;
  localparam logic [2:0] AddrIcp     = 3'd3;
  localparam logic [2:0] AddrStatus  = 3'd4;
  localparam logic [2:0] AddrLockcfg = 3'd5;
  localparam logic [2:0] AddrMargin  = 3'd6;
  localparam logic [2:0] AddrEvents  = 3'd7;

  // Calibration failure reasons
  localparam logic [1:0] FailNone      = 2'd0;
  localparam logic [1:0] FailAmplitude = 2'd1;
  localparam logic [1:0] FailBandEnd   = 2'd2;
  localparam logic [1:0] FailNoLock    = 2'd3;

  typedef enum logic [3:0] {
    StOff      = 4'd0,
    StBiasWait = 4'd1,
    StStart    = 4'd2,
    StTrim     = 4'd3,
    StBand     = 4'd4,
    StChoose   = 4'd5,
    StRecheck  = 4'd6,
    StAcquire  = 4'd7,
    StLocked   = 4'd8,
    StUnlocked = 4'd9,
    StFailed   = 4'd10
  } state_t;

  logic rst_sync_n;

  // Registers
  logic       ctrl_enable, ctrl_hold, ctrl_manual, ctrl_auto;
  logic       recal_request;
  logic [3:0] reg_band;
  logic [4:0] reg_bias;
  logic [1:0] reg_icp;
  logic [7:0] lock_cycles;
  logic [2:0] margin;

  // Status
  logic       lock_flag;
  logic       lost_sticky;
  logic       reference_sticky;
  logic       cal_done;
  logic [1:0] fail_reason;

  // Sequencer
  state_t     state;
  logic [8:0] timer;
  logic [3:0] band_code;
  logic [4:0] bias_code;
  logic [4:0] trim_low, trim_high;
  logic [1:0] band_bit;
  logic       measuring;
  logic       kept_valid, rejected_valid;
  logic [CountWidth-1:0] kept_count, rejected_count;
  logic [2:0] raises;

  // Synchronised inputs and monitors
  logic       amp_ok_s, in_window_s, vt_low_s, vt_high_s, reference_lost_s;
  logic [7:0] window_run;
  logic [2:0] outside_run;
  logic       beat;
  logic       reference_lost;
  logic [CountWidth-1:0] gray_fb, gray_s;
  logic       restart;
  logic       window_done;
  logic [CountWidth-1:0] window_count;
  logic signed [3:0] live_error;
  logic signed [5:0] error_sum;
  logic       no_feedback;

  logic       lock_ready, lock_loss;
  logic       recal_allowed, calibrating;
  logic       faster;
  logic [3:0] band_final, band_chosen;
  logic [4:0] trim_result;
  logic [5:0] bias_margin;
  logic [CountWidth-1:0] kept_distance, rejected_distance;

  reuna_reset reset_logic (.clk(clk_logic), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

  // Feedback domain and its crossings
  always_ff @(posedge clk_logic or negedge rst_sync_n)
    if (!rst_sync_n)
      beat <= 1'b0;
    else
      beat <= ~beat;

  reuna_feedback #(.WIDTH(CountWidth)) feedback (
    .fb(fb), .rst_n(rst_n), .beat(beat), .gray(gray_fb), .reference_lost(reference_lost)
  );

  reuna_sync #(.WIDTH(CountWidth)) sync_gray (
    .clk(clk_logic), .rst_n(rst_sync_n), .d(gray_fb), .q(gray_s)
  );

  reuna_sync #(.WIDTH(5)) sync_status (
    .clk(clk_logic), .rst_n(rst_sync_n),
    .d({amp_ok, in_window, vt_low, vt_high, reference_lost}),
    .q({amp_ok_s, in_window_s, vt_low_s, vt_high_s, reference_lost_s})
  );

  reuna_window #(.WIDTH(CountWidth), .WINDOW(Window)) window (
    .clk(clk_logic), .rst_n(rst_sync_n), .gray(gray_s), .restart(restart),
    .window_done(window_done), .window_count(window_count),
    .live_error(live_error), .error_sum(error_sum), .no_feedback(no_feedback)
  );

  // Track in_window runs
  always_ff @(posedge clk_logic or negedge rst_sync_n)
    if (!rst_sync_n) begin
      window_run  <= '0;
      outside_run <= '0;
    end else begin
      if (!in_window_s)
        window_run <= '0;
      else if (window_run != 8'hff)
        window_run <= window_run + 1'b1;

      if (in_window_s)
        outside_run <= '0;
      else if (outside_run != 3'd7)
        outside_run <= outside_run + 1'b1;
    end

  // Lock and loss conditions
  // A window may read one count high and the next one count low when the
  // two clocks are in phase, so the errors are summed with their sign.
  assign lock_ready = (window_run >= lock_cycles) && !vt_low_s && !vt_high_s
                      && !no_feedback && !reference_lost_s
                      && (live_error >= -4'sd1) && (live_error <= 4'sd1)
                      && (error_sum >= -6'sd1) && (error_sum <= 6'sd1);

  assign lock_loss  = (outside_run >= 3'd4) || no_feedback || reference_lost_s
                      || (live_error >= 4'sd2) || (live_error <= -4'sd2)
                      || (error_sum >= 6'sd2) || (error_sum <= -6'sd2);

  assign recal_allowed = ctrl_auto && !ctrl_hold && !ctrl_manual;
  assign calibrating   = state == StStart || state == StTrim || state == StBand
                         || state == StChoose || state == StRecheck;

  // Band search decisions
  // A higher band code adds capacitance, so a count above the window means
  // the code must rise.
  assign faster            = window_count > CountWidth'(Window);
  assign kept_distance     = (kept_count > CountWidth'(Window)) ? kept_count - CountWidth'(Window)
                                                                 : CountWidth'(Window) - kept_count;
  assign rejected_distance = (rejected_count > CountWidth'(Window)) ? rejected_count - CountWidth'(Window)
                                                                     : CountWidth'(Window) - rejected_count;
  assign band_final        = faster ? band_code : (band_code & ~(4'd1 << band_bit));

  always_comb begin
    if (!kept_valid)
      band_chosen = 4'd0;
    else if (!rejected_valid)
      band_chosen = 4'd15;
    else if (kept_distance <= rejected_distance)
      band_chosen = band_code;
    else
      band_chosen = band_code + 4'd1;
  end

  // Add the margin codes to the trim result
  assign trim_result = amp_ok_s ? bias_code : bias_code + 5'd1;
  assign bias_margin = {1'b0, trim_result} + {3'b000, margin};

  // Sequencer
  always_ff @(posedge clk_logic or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state            <= StOff;
      timer            <= '0;
      band_code        <= BandStart;
      bias_code        <= BiasTop;
      trim_low         <= '0;
      trim_high        <= BiasTop;
      band_bit         <= 2'd3;
      measuring        <= 1'b0;
      kept_valid       <= 1'b0;
      rejected_valid   <= 1'b0;
      kept_count       <= '0;
      rejected_count   <= '0;
      raises           <= '0;
      restart          <= 1'b0;
      lock_flag        <= 1'b0;
      lost_sticky      <= 1'b0;
      reference_sticky <= 1'b0;
      cal_done         <= 1'b0;
      fail_reason      <= FailNone;
    end else begin
      restart <= 1'b0;

      // Clear sticky flags on a write of one
      if (reg_we && reg_addr == AddrStatus && reg_wdata[1])
        lost_sticky <= 1'b0;
      if (reg_we && reg_addr == AddrEvents && reg_wdata[2])
        reference_sticky <= 1'b0;
      if (reference_lost_s)
        reference_sticky <= 1'b1;

      if (!ctrl_enable) begin
        state     <= StOff;
        timer     <= '0;
        lock_flag <= 1'b0;
      end else if (recal_request && !ctrl_manual && state != StOff && state != StBiasWait) begin
        state       <= StStart;
        timer       <= '0;
        lock_flag   <= 1'b0;
        cal_done    <= 1'b0;
        fail_reason <= FailNone;
      end else if (ctrl_manual && calibrating) begin
        state   <= StAcquire;
        timer   <= '0;
        restart <= 1'b1;
      end else begin
        case (state)
          StOff: begin
            state       <= StBiasWait;
            timer       <= '0;
            band_code   <= BandStart;
            bias_code   <= BiasTop;
            cal_done    <= 1'b0;
            fail_reason <= FailNone;
          end

          // Wait for the bias with the oscillator at the top code
          StBiasWait: begin
            band_code <= BandStart;
            bias_code <= BiasTop;
            if (timer == BiasWait - 1) begin
              timer <= '0;
              if (ctrl_manual) begin
                state   <= StAcquire;
                restart <= 1'b1;
              end else begin
                state <= StStart;
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // Check the amplitude at the top code
          StStart: begin
            band_code <= BandStart;
            bias_code <= BiasTop;
            if (ctrl_hold) begin
              timer <= '0;
            end else if (timer == AmpWait - 1) begin
              timer <= '0;
              if (amp_ok_s) begin
                state     <= StTrim;
                trim_low  <= '0;
                trim_high <= BiasTop;
                bias_code <= BiasTop >> 1;
              end else begin
                state       <= StFailed;
                fail_reason <= FailAmplitude;
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // Search for the lowest code with amp_ok
          StTrim: begin
            if (ctrl_hold) begin
              timer <= '0;
            end else if (timer == AmpWait - 1) begin
              timer <= '0;
              if (amp_ok_s ? trim_low == bias_code : bias_code + 5'd1 == trim_high) begin
                state          <= StBand;
                band_bit       <= 2'd3;
                measuring      <= 1'b0;
                kept_valid     <= 1'b0;
                rejected_valid <= 1'b0;
                bias_code      <= (bias_margin > {1'b0, BiasTop}) ? BiasTop : bias_margin[4:0];
              end else if (amp_ok_s) begin
                trim_high <= bias_code;
                bias_code <= 5'(({1'b0, trim_low} + {1'b0, bias_code}) >> 1);
              end else begin
                trim_low  <= bias_code + 5'd1;
                bias_code <= 5'(({1'b0, bias_code} + 6'd1 + {1'b0, trim_high}) >> 1);
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // Binary search of the band
          StBand: begin
            if (ctrl_hold) begin
              timer     <= '0;
              measuring <= 1'b0;
            end else if (!measuring) begin
              if (timer == BandSettle - 1) begin
                restart   <= 1'b1;
                measuring <= 1'b1;
                timer     <= '0;
              end else begin
                timer <= timer + 1'b1;
              end
            end else if (window_done && !restart) begin
              measuring <= 1'b0;
              timer     <= '0;
              if (faster) begin
                kept_valid <= 1'b1;
                kept_count <= window_count;
              end else begin
                rejected_valid <= 1'b1;
                rejected_count <= window_count;
              end

              if (band_bit == 2'd0) begin
                band_code <= band_final;
                state     <= StChoose;
              end else begin
                band_code <= band_final | (4'd1 << (band_bit - 2'd1));
                band_bit  <= band_bit - 2'd1;
              end
            end
          end

          // Keep the nearer of the two bracketing codes
          StChoose: begin
            band_code <= band_chosen;
            timer     <= '0;
            raises    <= '0;
            if (band_chosen == 4'd0 || band_chosen == 4'd15) begin
              state       <= StFailed;
              fail_reason <= FailBandEnd;
            end else begin
              state <= StRecheck;
            end
          end

          // Raise the bias until amp_ok
          StRecheck: begin
            if (ctrl_hold) begin
              timer <= '0;
            end else if (timer == AmpWait - 1) begin
              timer <= '0;
              if (amp_ok_s) begin
                state   <= StAcquire;
                restart <= 1'b1;
              end else if (raises == RecheckMax || bias_code == BiasTop) begin
                state       <= StFailed;
                fail_reason <= FailAmplitude;
              end else begin
                bias_code <= bias_code + 5'd1;
                raises    <= raises + 3'd1;
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // Release vtune, then the pump, and wait for lock
          StAcquire: begin
            if (ctrl_hold) begin
              timer <= '0;
            end else if (timer > PumpDelay && lock_ready) begin
              state     <= StLocked;
              lock_flag <= 1'b1;
              cal_done  <= !ctrl_manual;
              timer     <= '0;
            end else if (timer == LockTimeout - 1) begin
              timer <= '0;
              if (ctrl_manual) begin
                state <= StUnlocked;
              end else begin
                state       <= StFailed;
                fail_reason <= FailNoLock;
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // Watch for loss of lock
          StLocked: begin
            if (lock_loss) begin
              lock_flag   <= 1'b0;
              lost_sticky <= 1'b1;
              timer       <= '0;
              if (recal_allowed) begin
                state    <= StStart;
                cal_done <= 1'b0;
              end else begin
                state <= StUnlocked;
              end
            end
          end

          // Out of lock with the codes kept
          StUnlocked: begin
            if (ctrl_hold) begin
              timer <= '0;
            end else if (lock_ready) begin
              state     <= StLocked;
              lock_flag <= 1'b1;
              timer     <= '0;
            end else if (timer == LockTimeout - 1) begin
              if (recal_allowed) begin
                state    <= StStart;
                timer    <= '0;
                cal_done <= 1'b0;
              end
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // Codes stay put until a recal or a power-down
          StFailed: begin
            timer <= '0;
          end

          default: begin
            state <= StOff;
          end
        endcase
      end
    end

  // Register writes
  always_ff @(posedge clk_logic or negedge rst_sync_n)
    if (!rst_sync_n) begin
      ctrl_enable   <= 1'b1;
      ctrl_hold     <= 1'b0;
      ctrl_manual   <= 1'b0;
      ctrl_auto     <= 1'b1;
      recal_request <= 1'b0;
      reg_band      <= BandStart;
      reg_bias      <= BiasTop;
      reg_icp       <= IcpDefault;
      lock_cycles   <= 8'd96;
      margin        <= 3'd1;
    end else begin
      recal_request <= 1'b0;
      if (reg_we)
        case (reg_addr)
          AddrCtrl: begin
            ctrl_enable   <= reg_wdata[0];
            recal_request <= reg_wdata[1];
            ctrl_hold     <= reg_wdata[2];
            ctrl_manual   <= reg_wdata[3];
            ctrl_auto     <= reg_wdata[4];
          end
          AddrBand:    reg_band    <= reg_wdata[3:0];
          AddrBias:    reg_bias    <= reg_wdata[4:0];
          AddrIcp:     reg_icp     <= reg_wdata[1:0];
          AddrLockcfg: lock_cycles <= reg_wdata;
          AddrMargin:  margin      <= reg_wdata[2:0];
          default: ;
        endcase
    end

  // Register reads
  always_comb
    case (reg_addr)
      AddrCtrl:    reg_rdata = {3'b000, ctrl_auto, ctrl_manual, ctrl_hold, 1'b0, ctrl_enable};
      AddrBand:    reg_rdata = {4'b0000, band};
      AddrBias:    reg_rdata = {3'b000, bias};
      AddrIcp:     reg_rdata = {6'b000000, icp};
      AddrStatus:  reg_rdata = {amp_ok_s, no_feedback, fail_reason, fail_reason != FailNone,
                                cal_done, lost_sticky, lock};
      AddrLockcfg: reg_rdata = lock_cycles;
      AddrMargin:  reg_rdata = {5'b00000, margin};
      AddrEvents:  reg_rdata = {state, 1'b0, reference_sticky, vt_high_s, vt_low_s};
      default:     reg_rdata = '0;
    endcase

  // Analog controls
  always_comb begin
    en   = state != StOff;
    band = ctrl_manual ? reg_band : band_code;
    bias = ctrl_manual ? reg_bias : bias_code;
    icp  = ctrl_manual ? reg_icp : PumpCode;
    cal  = !(state == StLocked || state == StUnlocked || state == StAcquire);
    hold = ctrl_hold || cal || (state == StAcquire && timer <= PumpDelay);
  end

  // Lock drops at once when the reference stops
  assign lock = lock_flag && !reference_lost;

endmodule
