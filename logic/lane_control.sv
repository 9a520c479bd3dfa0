module lane_control import lane_pkg::*; #(
  parameter int unsigned TrimLimitWords  = 2048,
  parameter int unsigned SweepLimitWords = 4096,
  parameter int unsigned AlignLimitWords = 512
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  // register port
  input  logic        reg_we_i,
  input  logic [3:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o,

  // phases
  output logic        start_o,
  output logic        trim_run_o,
  output logic        sweep_run_o,
  output logic        align_run_o,
  output logic        mission_o,
  input  logic        trim_even_done_i,
  input  logic        trim_even_timeout_i,
  input  logic        trim_odd_done_i,
  input  logic        trim_odd_timeout_i,
  input  logic        sweep_done_i,
  input  logic        sweep_timeout_i,
  input  logic        aligned_i,
  input  logic [4:0]  margin_i,
  input  logic        narrow_i,
  input  logic        saturated_i,
  input  logic        rx_stopped_i,
  output logic [3:0]  window_o,
  output logic [4:0]  duty_o,

  // codes, held by their phases
  input  logic [5:0]  trim_even_i,
  input  logic [5:0]  trim_odd_i,
  input  logic [6:0]  dly_i,
  output logic        trim_even_load_o,
  output logic        trim_odd_load_o,
  output logic        dly_load_o,

  // checker
  input  logic        word_valid_i,
  input  logic        word_error_i,

  // lane controls
  output logic        tx_en_o,
  output logic [1:0]  mode_o,
  output logic        term_en_o
);

  localparam int unsigned LimitMost  = (TrimLimitWords > SweepLimitWords) ?
                                       ((TrimLimitWords > AlignLimitWords) ? TrimLimitWords : AlignLimitWords) :
                                       ((SweepLimitWords > AlignLimitWords) ? SweepLimitWords : AlignLimitWords);
  localparam int unsigned LimitWidth = $clog2(LimitMost + 1);

  typedef enum logic [2:0] {
    CtlTrim,
    CtlSweep,
    CtlAlign,
    CtlMission,
    CtlHalt
  } control_state_e;

  typedef enum logic [3:0] {
    RegRoute    = 4'd0,
    RegTxEn     = 4'd1,
    RegTrimEven = 4'd2,
    RegTrimOdd  = 4'd3,
    RegDly      = 4'd4,
    RegStatus   = 4'd5,
    RegErrors   = 4'd6,
    RegControl  = 4'd7,
    RegMargin   = 4'd8,
    RegWindow   = 4'd9,
    RegDuty     = 4'd10
  } register_e;

  localparam logic [3:0] WindowReset = 4'd6;

  control_state_e        state_q, state_d;
  logic                  restart_q, restart_d;
  logic                  start_q, start_d;
  logic [LimitWidth-1:0] words_q, words_d;
  logic                  route_q, route_d;
  logic                  tx_en_q, tx_en_d;
  logic                  trim_even_timeout_q, trim_even_timeout_d;
  logic                  trim_odd_timeout_q, trim_odd_timeout_d;
  logic                  sweep_timeout_q, sweep_timeout_d;
  logic                  aligned_q, aligned_d;
  logic                  trained_q, trained_d;
  logic                  saturated_q, saturated_d;
  logic                  narrow_q, narrow_d;
  logic [4:0]            margin_q, margin_d;
  logic [3:0]            window_q, window_d;
  logic [4:0]            duty_q, duty_d;
  logic [15:0]           errors_q, errors_d;
  logic                  error_q, error_d;
  logic                  tx_en_out_q, tx_en_out_d;
  logic [1:0]            mode_q, mode_out_d;
  logic                  term_en_q, term_en_d;

  logic                  busy;
  logic                  expired;
  logic [LimitWidth-1:0] limit;
  logic                  write_route, write_tx_en, write_errors, write_control, write_window, write_duty;
  tx_mode_e              mode_d;
  logic                  unused_wdata;

  // the trims and the delay code take their bits of a write in lane_logic, and nothing held
  // here is wider than five
  assign unused_wdata = ^reg_wdata_i[15:5];

  assign busy = restart_q || (state_q == CtlTrim) || (state_q == CtlSweep) || (state_q == CtlAlign);

  always_comb begin
    unique case (state_q)
      CtlTrim:  limit = LimitWidth'(TrimLimitWords);
      CtlSweep: limit = LimitWidth'(SweepLimitWords);
      default:  limit = LimitWidth'(AlignLimitWords);
    endcase
  end

  // phase cycle limit, counted in words from the phase's start
  assign expired = word_valid_i && (words_q >= limit - LimitWidth'(1));

  // register writes
  assign write_route      = reg_we_i && (reg_addr_i == RegRoute);
  assign write_tx_en      = reg_we_i && (reg_addr_i == RegTxEn);
  assign trim_even_load_o = reg_we_i && (reg_addr_i == RegTrimEven) && !busy;
  assign trim_odd_load_o  = reg_we_i && (reg_addr_i == RegTrimOdd) && !busy;
  assign dly_load_o       = reg_we_i && (reg_addr_i == RegDly) && !busy;
  assign write_errors     = reg_we_i && (reg_addr_i == RegErrors);
  assign write_control    = reg_we_i && (reg_addr_i == RegControl);
  assign write_window     = reg_we_i && (reg_addr_i == RegWindow);
  assign write_duty       = reg_we_i && (reg_addr_i == RegDuty) && !busy;

  // sequencer
  // a phase that runs out of words or whose search fails halts training and leaves
  // every code where it stands
  // the aligner has no time-out bit, so a halt with no flag and aligned low is an
  // alignment that ran out
  // the done levels still hold the previous result in the start cycle, so they are
  // ignored there
  always_comb begin
    state_d             = state_q;
    restart_d           = 1'b0;
    start_d             = 1'b0;
    words_d             = words_q;
    route_d             = route_q;
    tx_en_d             = tx_en_q;
    trim_even_timeout_d = trim_even_timeout_q;
    trim_odd_timeout_d  = trim_odd_timeout_q;
    sweep_timeout_d     = sweep_timeout_q;
    aligned_d           = aligned_q;
    trained_d           = trained_q;
    saturated_d         = saturated_q;
    narrow_d            = narrow_q;
    margin_d            = margin_q;
    window_d            = window_q;
    duty_d              = duty_q;
    errors_d            = errors_q;
    error_d             = word_valid_i && word_error_i;

    if (word_valid_i && busy) begin
      words_d = words_q + LimitWidth'(1);
    end

    if (restart_q) begin
      state_d             = CtlTrim;
      start_d             = 1'b1;
      words_d             = '0;
      trim_even_timeout_d = 1'b0;
      trim_odd_timeout_d  = 1'b0;
      sweep_timeout_d     = 1'b0;
      aligned_d           = 1'b0;
      trained_d           = 1'b0;
      saturated_d         = 1'b0;
      narrow_d            = 1'b0;
      margin_d            = '0;
      errors_d            = '0;
    end else if (!start_q) begin
      unique case (state_q)
        CtlTrim: begin
          if (trim_even_done_i && trim_odd_done_i) begin
            trim_even_timeout_d = trim_even_timeout_i;
            trim_odd_timeout_d  = trim_odd_timeout_i;
            if (trim_even_timeout_i || trim_odd_timeout_i) begin
              state_d = CtlHalt;
            end else begin
              state_d = CtlSweep;
              start_d = 1'b1;
              words_d = '0;
            end
          end else if (expired) begin
            trim_even_timeout_d = !trim_even_done_i || trim_even_timeout_i;
            trim_odd_timeout_d  = !trim_odd_done_i || trim_odd_timeout_i;
            state_d             = CtlHalt;
          end
        end

        CtlSweep: begin
          saturated_d = saturated_q || saturated_i;
          if (sweep_done_i) begin
            sweep_timeout_d = sweep_timeout_i;
            narrow_d        = narrow_i;
            margin_d        = margin_i;
            if (sweep_timeout_i) begin
              state_d = CtlHalt;
            end else begin
              state_d = CtlAlign;
              start_d = 1'b1;
              words_d = '0;
            end
          end else if (expired) begin
            sweep_timeout_d = 1'b1;
            state_d         = CtlHalt;
          end
        end

        CtlAlign: begin
          if (aligned_i) begin
            aligned_d = 1'b1;
            trained_d = 1'b1;
            state_d   = CtlMission;
          end else if (expired) begin
            state_d = CtlHalt;
          end
        end

        // errors means bit errors only while mission words are prbs7, and counting starts
        // while lane_align still passes marker words, so the hand-over leaves a few counts
        CtlMission: begin
          if (error_q && errors_q != 16'hFFFF) begin
            errors_d = errors_q + 16'd1;
          end
        end

        CtlHalt: ;

        default: begin
          state_d = CtlHalt;
        end
      endcase
    end

    if (write_route) begin
      route_d = reg_wdata_i[0];
      if (reg_wdata_i[0] != route_q) begin
        restart_d = 1'b1;
      end
    end
    if (write_tx_en) begin
      tx_en_d = reg_wdata_i[0];
    end
    if (write_errors) begin
      errors_d = '0;
    end
    if (write_control && reg_wdata_i[0]) begin
      restart_d = 1'b1;
    end
    if (write_window) begin
      window_d = reg_wdata_i[3:0];
    end
    if (write_duty) begin
      duty_d = reg_wdata_i[4:0];
    end
  end

  // lane controls, registered from the next state
  // the data driver is off and the termination on for the whole trim, so both
  // slicer inputs rest at ground on either route
  always_comb begin
    unique case (state_d)
      CtlTrim:  mode_d = ModeZeros;
      CtlSweep: mode_d = ModePrbs;
      CtlAlign: mode_d = ModeMarker;
      default:  mode_d = ModeMission;
    endcase

    tx_en_out_d = tx_en_d && !restart_d && (state_d != CtlTrim);
    mode_out_d  = restart_d ? ModeZeros : mode_d;
    term_en_d   = route_d || restart_d || (state_d == CtlTrim);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q             <= CtlTrim;
      restart_q           <= 1'b1;
      start_q             <= 1'b0;
      words_q             <= '0;
      route_q             <= 1'b0;
      tx_en_q             <= 1'b1;
      trim_even_timeout_q <= 1'b0;
      trim_odd_timeout_q  <= 1'b0;
      sweep_timeout_q     <= 1'b0;
      aligned_q           <= 1'b0;
      trained_q           <= 1'b0;
      saturated_q         <= 1'b0;
      narrow_q            <= 1'b0;
      margin_q            <= '0;
      window_q            <= WindowReset;
      duty_q              <= '0;
      errors_q            <= '0;
      error_q             <= 1'b0;
      tx_en_out_q         <= 1'b0;
      mode_q              <= ModeZeros;
      term_en_q           <= 1'b1;
    end else begin
      state_q             <= state_d;
      restart_q           <= restart_d;
      start_q             <= start_d;
      words_q             <= words_d;
      route_q             <= route_d;
      tx_en_q             <= tx_en_d;
      trim_even_timeout_q <= trim_even_timeout_d;
      trim_odd_timeout_q  <= trim_odd_timeout_d;
      sweep_timeout_q     <= sweep_timeout_d;
      aligned_q           <= aligned_d;
      trained_q           <= trained_d;
      saturated_q         <= saturated_d;
      narrow_q            <= narrow_d;
      margin_q            <= margin_d;
      window_q            <= window_d;
      duty_q              <= duty_d;
      errors_q            <= errors_d;
      error_q             <= error_d;
      tx_en_out_q         <= tx_en_out_d;
      mode_q              <= mode_out_d;
      term_en_q           <= term_en_d;
    end
  end

  // register reads, in the same cycle as reg_addr_i
  // writes to trim_even, trim_odd, dly and duty are ignored while training is busy, and
  // any write to errors clears it
  // duty reads sign extended, so a code written as a 16-bit signed word reads back whole
  // busy is read at the control address, since the status byte is full
  always_comb begin
    unique case (reg_addr_i)
      RegRoute:    reg_rdata_o = {15'b0, route_q};
      RegTxEn:     reg_rdata_o = {15'b0, tx_en_q};
      RegTrimEven: reg_rdata_o = {10'b0, trim_even_i};
      RegTrimOdd:  reg_rdata_o = {10'b0, trim_odd_i};
      RegDly:      reg_rdata_o = {9'b0, dly_i};
      RegStatus:   reg_rdata_o = {8'b0, saturated_q, rx_stopped_i, narrow_q, trained_q, aligned_q,
                                  sweep_timeout_q, trim_odd_timeout_q, trim_even_timeout_q};
      RegErrors:   reg_rdata_o = errors_q;
      RegControl:  reg_rdata_o = {15'b0, busy};
      RegMargin:   reg_rdata_o = {11'b0, margin_q};
      RegWindow:   reg_rdata_o = {12'b0, window_q};
      RegDuty:     reg_rdata_o = {{11{duty_q[4]}}, duty_q};
      default:     reg_rdata_o = '0;
    endcase
  end

  assign start_o     = start_q;
  assign trim_run_o  = (state_q == CtlTrim) && !restart_q;
  assign sweep_run_o = (state_q == CtlSweep) && !restart_q;
  assign align_run_o = (state_q == CtlAlign) && !restart_q;
  assign mission_o   = (state_q == CtlMission) && !restart_q;
  assign tx_en_o     = tx_en_out_q;
  assign mode_o      = mode_q;
  assign term_en_o   = term_en_q;
  assign window_o    = window_q;
  assign duty_o      = duty_q;

endmodule
