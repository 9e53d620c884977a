module pasquad_ctrl #(
    parameter int COUNT_BITS = 12,
    parameter int BIAS_WAIT = 141,
    parameter int VCO_WAIT = 47,
    parameter int SETTLE = 8,
    parameter int TRIM_WINDOW = 128,
    parameter int TRIM_FINAL_WINDOW = 256,
    parameter int BAND_WINDOW = 128,
    parameter int BAND_FINAL_WINDOW = 256,
    parameter int TRIM_RANGE_COUNTS = 18,
    parameter int BAND_REACH_COUNTS = 1,
    parameter int DEAD_VCO_COUNTS = 2,
    parameter int LOCK_SPAN = 1024,
    parameter int LOCK_TIMEOUT = 2048
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       qsign,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic       vco_en,
    output logic       ring_en,
    output logic       cp_en,
    output logic       \force ,
    output logic [3:0] band,
    output logic [6:0] trim,
    output logic       mon_clk,
    output logic       lock,
    output logic       cal_fail
);

  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_BAND = 4'h2;
  localparam logic [3:0] ADDR_TRIM = 4'h3;
  localparam logic [3:0] ADDR_MONITOR = 4'h4;

  typedef enum logic [3:0] {
    MANUAL      = 4'd0,
    BIAS_START  = 4'd1,
    TRIM_SEARCH = 4'd2,
    VCO_START   = 4'd3,
    BAND_SEARCH = 4'd4,
    ACQUIRE     = 4'd5,
    LOCKED      = 4'd6,
    FAILED      = 4'd7
  } state_t;

  typedef enum logic [1:0] {
    BINARY          = 2'd0,
    FINAL_KEPT      = 2'd1,
    FINAL_NEIGHBOUR = 2'd2,
    FAR_BAND        = 2'd3
  } stage_t;

  localparam int SPAN_BITS = $clog2(LOCK_SPAN);
  localparam int WAIT_BITS = $clog2(LOCK_TIMEOUT);

  // reset synchronisers

  logic [1:0] ref_reset_sync;
  logic       ref_reset_n;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  assign ref_reset_n = ref_reset_sync[1];

  logic [1:0] fb_reset_sync;
  logic       fb_reset_n;
  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else fb_reset_sync <= {fb_reset_sync[0], 1'b1};
  assign fb_reset_n = fb_reset_sync[1];

  // feedback edge counter, gray coded in the fb_clk domain

  logic [COUNT_BITS-1:0] fb_binary, fb_gray;
  always_ff @(posedge fb_clk or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 1'b1;
      fb_gray   <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
    end

  // fb_gray to gray_meta crosses clocks: time it as a false path, since one bit changes an edge
  logic [COUNT_BITS-1:0] gray_meta, gray_sync;
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  logic [COUNT_BITS-1:0] fb_count;
  always_comb begin
    fb_count[COUNT_BITS-1] = gray_sync[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--) fb_count[i] = fb_count[i+1] ^ gray_sync[i];
  end

  // slip count, fb edges less reference edges

  logic [COUNT_BITS-1:0] ref_count;
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) ref_count <= '0;
    else ref_count <= ref_count + 1'b1;

  logic [COUNT_BITS-1:0] slip;
  assign slip = fb_count - ref_count;

  // registers

  logic       auto_mode, relock_enable;
  logic [4:0] manual_enables;
  logic       lost_lock, lost_once, lock_timeout;
  logic       write_control, write_status, recalibrate;
  state_t     state;

  assign write_control = reg_we && reg_addr == ADDR_CONTROL;
  assign write_status  = reg_we && reg_addr == ADDR_STATUS;
  assign recalibrate   = write_control && reg_wdata[0] && (reg_wdata[2] || !auto_mode);

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      auto_mode      <= 1'b1;
      relock_enable  <= 1'b0;
      manual_enables <= '0;
    end else if (write_control) begin
      auto_mode      <= reg_wdata[0];
      relock_enable  <= reg_wdata[1];
      manual_enables <= reg_wdata[7:3];
    end

  // quadrature monitor

  logic [5:0]  monitor_divider;
  logic [1:0]  qsign_sync;
  logic [63:0] qsign_history;
  logic [6:0]  qsign_ones;
  logic        qsign_majority;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      monitor_divider <= '0;
      mon_clk         <= 1'b0;
      qsign_sync      <= '0;
      qsign_history   <= '0;
      qsign_ones      <= '0;
    end else begin
      monitor_divider <= monitor_divider + 1'b1;
      mon_clk         <= monitor_divider[5];
      qsign_sync      <= {qsign_sync[0], qsign};

      // sample half a mon_clk period after its rising edge, once the comparator has latched
      if (monitor_divider == 6'd0) begin
        qsign_history <= {qsign_history[62:0], qsign_sync[1]};
        qsign_ones    <= qsign_ones + 7'(qsign_sync[1]) - 7'(qsign_history[63]);
      end
    end

  assign qsign_majority = qsign_ones > 7'd32;

  // sequencer

  stage_t                stage;
  logic [11:0]           timer;
  logic                  counting;
  logic [2:0]            bit_index;
  logic [6:0]            kept, trial, chosen;
  logic [COUNT_BITS-1:0] count_start, kept_count, chosen_count;
  logic [COUNT_BITS-1:0] slip_reference;
  logic [SPAN_BITS-1:0]  lock_timer;
  logic [WAIT_BITS-1:0]  lock_wait;

  logic                  trimming;
  logic [6:0]            top;
  logic [11:0]           window;
  logic [COUNT_BITS-1:0] measured;
  logic                  measured_enough;
  logic [6:0]            neighbour, far;
  logic [COUNT_BITS+1:0] kept_distance, neighbour_distance;
  logic [6:0]            best;
  logic [COUNT_BITS-1:0] best_count;
  logic                  best_at_end, trim_out_of_reach, band_out_of_reach, search_failed;
  logic                  vco_dead, end_band;
  logic [COUNT_BITS-1:0] slip_drift;
  logic                  drift_small;

  function automatic logic [COUNT_BITS+1:0] distance(input logic [COUNT_BITS-1:0] count,
                                                     input logic [11:0] target);
    logic signed [COUNT_BITS+2:0] twice, magnitude;
    twice = $signed({2'b00, count, 1'b1}) - $signed({{(COUNT_BITS - 10) {1'b0}}, target, 1'b0});
    magnitude = twice < 0 ? -twice : twice;
    distance = magnitude[COUNT_BITS+1:0];
  endfunction

  function automatic logic [COUNT_BITS-1:0] apart(input logic [COUNT_BITS-1:0] a,
                                                  input logic [COUNT_BITS-1:0] b);
    apart = a >= b ? a - b : b - a;
  endfunction

  assign trimming = state == TRIM_SEARCH;
  assign top = trimming ? 7'd127 : 7'd15;
  always_comb
    case ({trimming, stage == BINARY})
      2'b11:   window = 12'(TRIM_WINDOW);
      2'b10:   window = 12'(TRIM_FINAL_WINDOW);
      2'b01:   window = 12'(BAND_WINDOW);
      default: window = 12'(BAND_FINAL_WINDOW);
    endcase

  assign measured = fb_count - count_start;
  assign measured_enough = measured >= COUNT_BITS'(window);
  assign neighbour = kept < top ? kept + 1'b1 : kept - 1'b1;
  assign kept_distance = distance(kept_count, window);
  assign neighbour_distance = distance(measured, window);

  // faster code on a tie
  assign best = (kept_distance < neighbour_distance || (kept_distance == neighbour_distance && kept < neighbour))
      ? kept : neighbour;
  assign best_count = best == kept ? kept_count : measured;
  assign best_at_end = best == 7'd0 || best == top;

  // an end code must lie within the ring's lock (trim) or the pump's reach less one count (band)
  assign trim_out_of_reach = distance(best_count, window) > (COUNT_BITS + 2)'(2 * TRIM_RANGE_COUNTS + 1);
  assign band_out_of_reach = apart(best_count, COUNT_BITS'(window)) > COUNT_BITS'(BAND_REACH_COUNTS);
  assign search_failed = best_at_end && (trimming ? trim_out_of_reach : band_out_of_reach);

  // no injection: the ring runs free and two bands apart count alike
  assign far = best + 7'd2 <= top ? best + 7'd2 : best - 7'd2;
  assign vco_dead = apart(chosen_count, measured) < COUNT_BITS'(DEAD_VCO_COUNTS);
  assign end_band = band == 4'd0 || band == 4'd15;

  assign slip_drift = slip - slip_reference;
  assign drift_small = slip_drift == '0 || slip_drift == COUNT_BITS'(1) || slip_drift == '1;

  task automatic apply(input logic [6:0] code);
    if (trimming) trim <= code;
    else band <= code[3:0];
  endtask

  task automatic fail();
    state    <= FAILED;
    cal_fail <= 1'b1;
    cp_en    <= 1'b0;
    \force   <= 1'b1;
  endtask

  task automatic start_search(input logic trim_search);
    stage     <= BINARY;
    bit_index <= trim_search ? 3'd6 : 3'd3;
    kept      <= '0;
    trial     <= trim_search ? 7'd64 : 7'd8;
    counting  <= 1'b0;
    timer     <= '0;
    if (trim_search) trim <= 7'd64;
    else band <= 4'd8;
  endtask

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state          <= BIAS_START;
      stage          <= BINARY;
      timer          <= '0;
      counting       <= 1'b0;
      bit_index      <= '0;
      kept           <= '0;
      trial          <= '0;
      chosen         <= '0;
      count_start    <= '0;
      kept_count     <= '0;
      chosen_count   <= '0;
      slip_reference <= '0;
      lock_timer     <= '0;
      lock_wait      <= '0;
      bias_en        <= 1'b0;
      ring_en        <= 1'b0;
      vco_en         <= 1'b0;
      cp_en          <= 1'b0;
      \force         <= 1'b1;
      band           <= '0;
      trim           <= '0;
      lock           <= 1'b0;
      lost_lock      <= 1'b0;
      lost_once      <= 1'b0;
      lock_timeout   <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      if (write_status && reg_wdata[1]) lost_lock <= 1'b0;

      if (recalibrate) begin
        state        <= BIAS_START;
        timer        <= '0;
        lock         <= 1'b0;
        lost_lock    <= 1'b0;
        lost_once    <= 1'b0;
        lock_timeout <= 1'b0;
        cal_fail     <= 1'b0;
        cp_en        <= 1'b0;
        \force       <= 1'b1;
        vco_en       <= 1'b0;
      end else if (!auto_mode) begin
        state <= MANUAL;
        lock  <= 1'b0;
        {\force , cp_en, vco_en, ring_en, bias_en} <= manual_enables;
        if (reg_we && reg_addr == ADDR_BAND) band <= reg_wdata[3:0];
        if (reg_we && reg_addr == ADDR_TRIM) trim <= reg_wdata[6:0];
      end else
        case (state)
          MANUAL: ;

          BIAS_START: begin
            bias_en <= 1'b1;
            timer   <= timer + 1'b1;
            if (timer == 12'(BIAS_WAIT)) begin
              state   <= TRIM_SEARCH;
              ring_en <= 1'b1;
              vco_en  <= 1'b0;
              cp_en   <= 1'b0;
              \force  <= 1'b1;
              start_search(1'b1);
            end
          end

          TRIM_SEARCH, BAND_SEARCH:
            if (!counting) begin
              timer <= timer + 1'b1;
              if (timer == 12'(SETTLE - 1)) begin
                counting    <= 1'b1;
                timer       <= '0;
                count_start <= fb_count;
              end
            end else begin
              timer <= timer + 1'b1;
              if (timer == window - 1'b1) begin
                counting <= 1'b0;
                timer    <= '0;

                // a stalled trial reads no edge and counts as too slow
                case (stage)
                  BINARY: begin
                    if (bit_index == 3'd0) begin
                      stage <= FINAL_KEPT;
                      apply(measured_enough ? trial : kept);
                    end else begin
                      trial <= (measured_enough ? trial : kept) | (7'd1 << (bit_index - 1'b1));
                      apply((measured_enough ? trial : kept) | (7'd1 << (bit_index - 1'b1)));
                    end
                    if (measured_enough) kept <= trial;
                    bit_index <= bit_index - 1'b1;
                  end

                  // the feedback is dead only when the kept code itself reads no edge
                  FINAL_KEPT:
                    if (measured == '0) fail();
                    else begin
                      kept_count <= measured;
                      stage      <= FINAL_NEIGHBOUR;
                      apply(neighbour);
                    end

                  FINAL_NEIGHBOUR: begin
                    chosen       <= best;
                    chosen_count <= best_count;
                    apply(best);
                    if (search_failed) fail();
                    else if (trimming) begin
                      state  <= VCO_START;
                      vco_en <= 1'b1;
                    end else begin
                      stage <= FAR_BAND;
                      apply(far);
                    end
                  end

                  default: begin
                    apply(chosen);
                    if (vco_dead) fail();
                    else begin
                      state          <= ACQUIRE;
                      \force         <= 1'b0;
                      cp_en          <= 1'b1;
                      lock_timer     <= '0;
                      lock_wait      <= '0;
                      slip_reference <= slip;
                    end
                  end
                endcase
              end
            end

          VCO_START: begin
            timer <= timer + 1'b1;
            if (timer == 12'(VCO_WAIT - 1)) begin
              state <= BAND_SEARCH;
              start_search(1'b0);
            end
          end

          // each acquisition is timed from its own entry, and an end band that cannot lock has failed
          ACQUIRE: begin
            if (lock_wait != WAIT_BITS'(LOCK_TIMEOUT - 1)) lock_wait <= lock_wait + 1'b1;
            else lock_timeout <= 1'b1;

            // the slip count must hold within one of a reference for the whole span
            if (lock_wait == WAIT_BITS'(LOCK_TIMEOUT - 1) && end_band) fail();
            else if (!drift_small) begin
              slip_reference <= slip;
              lock_timer     <= '0;
            end else if (lock_timer == SPAN_BITS'(LOCK_SPAN - 1)) begin
              state          <= LOCKED;
              lock           <= 1'b1;
              slip_reference <= slip;
            end else lock_timer <= lock_timer + 1'b1;
          end

          // a second loss without recalibration also sets the timeout
          LOCKED:
            if (!drift_small) begin
              lock         <= 1'b0;
              lost_lock    <= 1'b1;
              lock_timer   <= '0;
              lock_wait    <= '0;
              if (relock_enable) begin
                state     <= TRIM_SEARCH;
                vco_en    <= 1'b0;
                cp_en     <= 1'b0;
                \force    <= 1'b1;
                lost_once <= 1'b0;
                start_search(1'b1);
              end else begin
                state          <= ACQUIRE;
                slip_reference <= slip;
                lost_once      <= 1'b1;
                if (lost_once) lock_timeout <= 1'b1;
              end
            end

          default: ;
        endcase
    end

  // register reads

  always_comb
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {manual_enables, 1'b0, relock_enable, auto_mode};
      ADDR_STATUS:  reg_rdata = {state, lock_timeout, cal_fail, lost_lock, lock};
      ADDR_BAND:    reg_rdata = {4'd0, band};
      ADDR_TRIM:    reg_rdata = {1'b0, trim};
      ADDR_MONITOR: reg_rdata = {qsign_majority, qsign_ones};
      default:      reg_rdata = 8'd0;
    endcase

endmodule
