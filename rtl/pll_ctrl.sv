// Control logic of the bogen clock PLL.
//
// The main part runs on the reference clock. After reset it enables the bias, searches the band of
// every ratio with the converter, then acquires the ratio in CTRL: stop the ring, convert, convert
// again on the ladder midpoints, precharge to a quarter tap, start the ring and PFD together, and
// open the output gate after lock. From that start the pump runs at four times its code and the
// filter's R is halved until the loop has been clean for BOOST_CLEAN comparisons (within BOOST_MIN
// to BOOST_MAX cycles), and lock is counted only after that. A small detector on the watchdog clock
// sees a stopped reference, freezes the loop at once and has it retargeted on return.

module pll_ctrl #(
  parameter int BIAS_CYCLES    = 16,
  parameter int GATE_CYCLES    = 2,
  parameter int CONV_CYCLES    = 7,
  parameter int PRE_MIN_CYCLES = 3,
  parameter int PRE_CYCLES     = 64,
  parameter int LOCK_CYCLES    = 16,
  parameter int BOOST_MIN      = 16,
  parameter int BOOST_CLEAN    = 16,
  parameter int BOOST_MAX      = 64,
  parameter int LOL_CYCLES     = 4,
  parameter int TIMEOUT_CYCLES = 500,
  parameter int BAND_STEPS     = 2,
  parameter int LOR_IDLE       = 8,
  parameter int LOR_RETURN     = 8,
  parameter int RETURN_CYCLES  = 64,
  // pump code for ratios 15 down to 8, four bits each
  parameter logic [31:0] CODE_TABLE = 32'h7866_6666
) (
  input  logic       ref_clk,
  input  logic       wdog_clk,
  input  logic       rst_n,

  // register port
  input  logic [1:0] reg_sel,
  input  logic       reg_wr,
  input  logic       reg_rd,
  input  logic [7:0] reg_wdata,
  output logic [8:0] reg_rdata,

  // from the analog side
  input  logic       win,
  input  logic       win2,
  input  logic [4:0] q,
  input  logic       done,

  // to the analog side
  output logic [2:0] band,
  output logic [4:0] code,
  output logic       boost,
  output logic [2:0] p,
  output logic [3:0] sel,
  output logic       bias_en,
  output logic       pfd_en,
  output logic       ring_en,
  output logic       fdc_en,
  output logic       fdc_fine,
  output logic       pre_go,
  output logic       div_rst,
  output logic       gate,
  output logic       rstb
);

  localparam logic [1:0] SEL_CTRL = 2'd0, SEL_STATUS = 2'd1, SEL_CAL = 2'd2;
  localparam logic [3:0] TAP_V1 = 4'd8, TAP_V5 = 4'd9, TAP_MID = 4'd10;
  localparam logic [1:0] DIR_NONE = 2'd0, DIR_UP = 2'd1, DIR_DOWN = 2'd2;

  typedef enum logic [3:0] {
    BIAS, SEARCH, SEARCH_EVAL, START, IDLE, CLOSE, STOP, CONVERT, EVAL, FINE, PRECHARGE, ACQUIRE,
    LOCKED, UNLOCKED, HOLD, FROZEN
  } state_t;

  // reset synchronisers
  logic [1:0] ref_rst_sync, wdog_rst_sync;
  logic       ref_rst_n, wdog_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_rst_sync <= '0;
    else        ref_rst_sync <= {ref_rst_sync[0], 1'b1};

  always_ff @(posedge wdog_clk or negedge rst_n)
    if (!rst_n) wdog_rst_sync <= '0;
    else        wdog_rst_sync <= {wdog_rst_sync[0], 1'b1};

  assign ref_rst_n  = ref_rst_sync[1];
  assign wdog_rst_n = wdog_rst_sync[1];

  // halved reference, watched from the watchdog clock
  logic ref_half;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_half <= 1'b0;
    else            ref_half <= ~ref_half;

  // loss-of-reference detector
  logic [2:0] half_sync;
  logic [3:0] idle_count, return_count;
  logic       lor_wdog;
  logic       toggled;

  assign toggled = half_sync[2] ^ half_sync[1];

  always_ff @(posedge wdog_clk or negedge wdog_rst_n) begin
    if (!wdog_rst_n) begin
      half_sync    <= '0;
      idle_count   <= '0;
      return_count <= '0;
      lor_wdog     <= 1'b0;
    end else begin
      half_sync <= {half_sync[1:0], ref_half};

      if (toggled)
        idle_count <= '0;
      else if (idle_count != 4'(LOR_IDLE))
        idle_count <= idle_count + 4'd1;

      if (!lor_wdog) begin
        return_count <= '0;
        if (!toggled && idle_count == 4'(LOR_IDLE - 1))
          lor_wdog <= 1'b1;
      end else if (!toggled && idle_count == 4'(LOR_IDLE - 1)) begin
        return_count <= '0;
      end else if (toggled) begin
        if (return_count == 4'(LOR_RETURN - 1))
          lor_wdog <= 1'b0;
        else
          return_count <= return_count + 4'd1;
      end
    end
  end

  // synchronisers into the reference domain
  logic [1:0] lor_sync, done_sync;
  logic       lor_seen, done_seen;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      lor_sync  <= '0;
      done_sync <= '0;
    end else begin
      lor_sync  <= {lor_sync[0], lor_wdog};
      done_sync <= {done_sync[0], done};
    end

  assign done_seen = done_sync[1];

  // The synchroniser alone lets the first two reference edges after an outage run the sequencer on
  // a loop that the detector holds, so lor_early is set at once and cleared by the next edge. It
  // takes the raw reset, so that it clears one edge before the main part leaves reset.
  logic lor_early, lor_early_set;

  assign lor_early_set = lor_wdog | ~rst_n;

  always_ff @(posedge ref_clk or posedge lor_early_set)
    if (lor_early_set) lor_early <= 1'b1;
    else               lor_early <= 1'b0;

  assign lor_seen = lor_sync[1] | lor_early;

  // registers and state
  state_t      state;
  logic [9:0]  timer;
  logic [3:0]  ctrl_ratio;
  logic        ctrl_preset, ctrl_relock;
  logic        pend_valid;
  logic [5:0]  pend_data;
  logic [2:0]  target;
  logic [7:0][2:0] band_table;
  logic [7:0]  cal_fail;
  logic        cal_done;
  logic        sweep;
  logic [2:0]  search_index;
  logic [3:0]  search_low, search_top;
  logic [1:0]  probe_dir;
  logic [1:0]  steps, last_dir;
  logic        retried;
  logic [4:0]  clean_count;
  logic [2:0]  error_count;
  logic [4:0]  q_sample;
  logic [1:0]  bracket;
  logic        lock, lol, lor_flag, range_err, timeout, busy;
  logic        gate_reg, pfd_reg, fdc_reg, pre_reg, boost_reg;
  logic [3:0]  code_base;

  // register port
  logic        write_ctrl, read_status;
  logic [3:0]  pend_ratio;
  logic        pend_ok, ctrl_ok;

  assign write_ctrl  = reg_wr && reg_sel == SEL_CTRL;
  assign read_status = reg_rd && reg_sel == SEL_STATUS;
  assign pend_ratio  = pend_data[3:0];
  assign pend_ok     = pend_ratio[3] && !cal_fail[pend_ratio[2:0]];
  assign ctrl_ok     = !cal_fail[ctrl_ratio[2:0]];

  // converter answer
  logic [2:0] ones;
  logic       all_ones, all_zeros;

  assign ones      = 3'(q_sample[0]) + 3'(q_sample[1]) + 3'(q_sample[2]) + 3'(q_sample[3]) + 3'(q_sample[4]);
  assign all_ones  = q_sample == 5'b11111;
  assign all_zeros = q_sample == 5'b00000;

  // states that take a ratio write at once; calibration and a frozen loop keep it pending
  logic serving;

  always_comb begin
    case (state)
      START, IDLE, HOLD, LOCKED, UNLOCKED, CLOSE, STOP, CONVERT, EVAL, FINE, PRECHARGE, ACQUIRE: serving = 1'b1;
      SEARCH, SEARCH_EVAL: serving = !sweep;
      default: serving = 1'b0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin : main
    state_t     next;
    logic [3:0] middle, low, top;
    logic       failed, higher, lower, running, boost_end;

    next    = state;
    running = 1'b0;
    middle  = '0;
    low     = '0;
    top     = '0;
    failed  = 1'b0;
    higher  = 1'b0;
    lower   = 1'b0;
    boost_end = 1'b0;
    if (!ref_rst_n) begin
      state        <= BIAS;
      timer        <= '0;
      ctrl_ratio   <= 4'd8;
      ctrl_preset  <= 1'b1;
      ctrl_relock  <= 1'b1;
      pend_valid   <= 1'b0;
      pend_data    <= '0;
      target       <= '0;
      band_table   <= '0;
      cal_fail     <= '0;
      cal_done     <= 1'b0;
      sweep        <= 1'b0;
      search_index <= '0;
      search_low   <= '0;
      search_top   <= '0;
      probe_dir    <= DIR_NONE;
      steps        <= '0;
      last_dir     <= DIR_NONE;
      retried      <= 1'b0;
      clean_count  <= '0;
      error_count  <= '0;
      q_sample     <= '0;
      bracket      <= '0;
      lock         <= 1'b0;
      lol          <= 1'b0;
      lor_flag     <= 1'b0;
      range_err    <= 1'b0;
      timeout      <= 1'b0;
      busy         <= 1'b1;
      band         <= '0;
      code_base    <= '0;
      boost_reg    <= 1'b0;
      p            <= '0;
      sel          <= TAP_MID;
      bias_en      <= 1'b0;
      ring_en      <= 1'b0;
      div_rst      <= 1'b1;
      gate_reg     <= 1'b0;
      pfd_reg      <= 1'b0;
      fdc_reg      <= 1'b0;
      fdc_fine     <= 1'b0;
      pre_reg      <= 1'b0;
      rstb         <= 1'b0;
      reg_rdata    <= '0;
    end else begin
      bias_en <= 1'b1;
      rstb    <= 1'b1;

      // register reads, with sticky bits cleared by a status read
      if (reg_rd)
        case (reg_sel)
          SEL_CTRL:   reg_rdata <= {3'b0, ctrl_relock, ctrl_preset, ctrl_ratio};
          SEL_STATUS: reg_rdata <= {band, busy, timeout, range_err, lor_flag, lol, lock};
          SEL_CAL:    reg_rdata <= {cal_done, cal_fail};
          default:    reg_rdata <= '0;
        endcase
      if (read_status) begin
        lol       <= 1'b0;
        lor_flag  <= 1'b0;
        range_err <= 1'b0;
        timeout   <= 1'b0;
      end

      if (write_ctrl) begin
        pend_valid <= 1'b1;
        pend_data  <= reg_wdata[5:0];
      end

      timer <= timer + 10'd1;

      // a lost reference overrides everything, and no state body runs on a frozen loop
      if (lor_seen) begin
        next     = FROZEN;
        lor_flag <= 1'b1;
        lock     <= 1'b0;
        timer    <= '0;
      end else begin
        case (state)
          BIAS:
            if (timer == 10'(BIAS_CYCLES - 1)) begin
              next         = SEARCH;
              sweep        <= 1'b1;
              cal_done     <= 1'b0;
              search_index <= '0;
              p            <= '0;
              search_low   <= 4'd0;
              search_top   <= 4'd8;
              probe_dir    <= DIR_NONE;
              band         <= 3'd4;
            end

          SEARCH:
            if (timer == 10'(CONV_CYCLES - 1)) begin
              next     = SEARCH_EVAL;
              q_sample <= q;
            end

          // A bracket between V4 and V5 below band 7 is converted once more in the next band up, and
          // one between V1 and V2 above band 0 in the next band down. With the replicas a few percent
          // off, a target at either end of a band can need vctl beyond V1 or V5 on the main ring,
          // where the gain is low. The probed band is stored only where the target lies away from its
          // far end, below V4 after a step down and above V2 after a step up. A target between V4 and
          // V5 of the lower band is no better placed than one between V1 and V2 of the first, and
          // with the replicas fast it needs vctl above V5, so the first band is kept then. Only one
          // band is probed in a search.
          SEARCH_EVAL: begin
            low    = search_low;
            top    = search_top;
            failed = 1'b0;
            if (probe_dir != DIR_NONE) begin
              if (!all_ones && !all_zeros && (probe_dir == DIR_UP ? ones > 3'd1 : ones < 3'd4))
                band_table[search_index] <= band;
              low = top;
            end else if (!all_ones && !all_zeros) begin
              band_table[search_index] <= band;
              cal_fail[search_index]   <= 1'b0;
              low    = top;
              higher = ones == 3'd4 && band != 3'd7;
              lower  = ones == 3'd1 && band != 3'd0;
            end else begin
              if (all_ones) low = 4'(band) + 4'd1;
              else          top = 4'(band);
              if (low == top) begin
                // no band brackets the target: flag the ends, keep the slower side of a hole
                failed = low == 4'd8 || low == 4'd0;
                cal_fail[search_index]   <= failed;
                band_table[search_index] <= low == 4'd0 ? 3'd0 : 3'(low - 4'd1);
              end
            end
            probe_dir <= higher ? DIR_UP : lower ? DIR_DOWN : DIR_NONE;
            if (higher || lower) begin
              next = SEARCH;
              band <= higher ? band + 3'd1 : band - 3'd1;
            end else if (low != top) begin
              next       = SEARCH;
              search_low <= low;
              search_top <= top;
              middle     = (low + top) >> 1;
              band       <= 3'(middle);
            end else if (sweep && search_index != 3'd7) begin
              next         = SEARCH;
              search_index <= search_index + 3'd1;
              p            <= search_index + 3'd1;
              search_low   <= 4'd0;
              search_top   <= 4'd8;
              band         <= 3'd4;
            end else if (sweep) begin
              next     = START;
              sweep    <= 1'b0;
              cal_done <= 1'b1;
            end else begin
              // single search after a lock timeout: retry once, or give up
              if (failed) next = HOLD;
              else        next = STOP;
            end
          end

          // acquire the ratio in CTRL, or wait for a write when its band search failed
          START:
            if (ctrl_ok) begin
              next    = STOP;
              target  <= ctrl_ratio[2:0];
              retried <= 1'b0;
            end else if (!(pend_valid && pend_ok)) begin
              next      = IDLE;
              range_err <= 1'b1;
            end

          CLOSE:
            if (timer == 10'(GATE_CYCLES - 1))
              next = STOP;

          // An abandoned fine conversion leaves fdc_fine high. It is cleared here and the step is
          // taken a cycle later, so that fdc_fine never moves on the edge that raises fdc_en.
          STOP: begin
            band     <= band_table[target];
            code_base <= CODE_TABLE[4 * target +: 4];
            p        <= target;
            steps    <= '0;
            last_dir <= DIR_NONE;
            fdc_fine <= 1'b0;
            if (fdc_fine) begin
              next = STOP;
            end else if (ctrl_preset) begin
              next = CONVERT;
            end else begin
              next = PRECHARGE;
              sel  <= TAP_MID;
            end
          end

          CONVERT:
            if (timer == 10'(CONV_CYCLES - 1)) begin
              next     = EVAL;
              q_sample <= q;
            end

          // the fine answer of the bracket's own midpoint picks its lower or upper quarter tap
          EVAL: begin
            next = PRECHARGE;
            if (fdc_fine) begin
              sel      <= {1'b0, bracket, q_sample[bracket]};
              fdc_fine <= 1'b0;
            end else if (!all_ones && !all_zeros) begin
              next               = FINE;
              bracket            <= 2'(ones - 3'd1);
              fdc_fine           <= 1'b1;
              band_table[target] <= band;
            end else if (all_ones && last_dir == DIR_DOWN) begin
              // hole between bands: this is the slower one, so take its top level
              sel                <= TAP_V5;
              band_table[target] <= band;
            end else if (all_zeros && last_dir == DIR_UP) begin
              sel                <= TAP_V5;
              band               <= band - 3'd1;
              band_table[target] <= band - 3'd1;
            end else if (all_ones && (band == 3'd7 || steps == 2'(BAND_STEPS))) begin
              sel                <= TAP_V5;
              band_table[target] <= band;
            end else if (all_zeros && (band == 3'd0 || steps == 2'(BAND_STEPS))) begin
              sel                <= TAP_V1;
              band_table[target] <= band;
            end else begin
              next     = CONVERT;
              steps    <= steps + 2'd1;
              band     <= all_ones ? band + 3'd1 : band - 3'd1;
              last_dir <= all_ones ? DIR_UP : DIR_DOWN;
            end
          end

          // fdc_fine has risen, the converter stays off for this cycle
          FINE:
            next = CONVERT;

          PRECHARGE:
            if ((timer >= 10'(PRE_MIN_CYCLES - 1) && done_seen) || timer == 10'(PRE_CYCLES - 1))
              next = ACQUIRE;

          // The boost ends on the edge that sees BOOST_CLEAN clean comparisons in a row, from
          // BOOST_MIN cycles after the release, or at BOOST_MAX. The count then starts again for lock.
          ACQUIRE: begin
            if (boost_reg) begin
              boost_end   = timer == 10'(BOOST_MAX - 1) ||
                            (timer >= 10'(BOOST_MIN - 1) && !win && clean_count == 5'(BOOST_CLEAN - 1));
              clean_count <= win || boost_end ? 5'd0 :
                             clean_count == 5'(BOOST_CLEAN - 1) ? clean_count : clean_count + 5'd1;
            end else begin
              clean_count <= win ? 5'd0 : clean_count + 5'd1;
            end
            if (!win && !boost_reg && clean_count == 5'(LOCK_CYCLES - 1)) begin
              next = LOCKED;
              lock <= 1'b1;
            end else if (timer == 10'(TIMEOUT_CYCLES - 1)) begin
              timeout <= 1'b1;
              if (retried) begin
                next = HOLD;
              end else begin
                next         = SEARCH;
                retried      <= 1'b1;
                sweep        <= 1'b0;
                search_index <= target;
                p            <= target;
                search_low   <= 4'd0;
                search_top   <= 4'd8;
                probe_dir    <= DIR_NONE;
                band         <= 3'd4;
              end
            end
          end

          LOCKED: begin
            error_count <= win2 ? error_count + 3'd1 : 3'd0;
            if (win2 && error_count == 3'(LOL_CYCLES - 1)) begin
              lol  <= 1'b1;
              lock <= 1'b0;
              if (ctrl_relock) next = CLOSE;
              else             next = UNLOCKED;
            end
          end

          UNLOCKED: begin
            clean_count <= win ? 5'd0 : clean_count + 5'd1;
            if (!win && clean_count == 5'(LOCK_CYCLES - 1)) begin
              next = LOCKED;
              lock <= 1'b1;
            end
          end

          // The reference is back. The converter's integrator bias runs only on the reference and
          // sags through an outage, so wait for it before converting, then search again if
          // calibration was cut short.
          FROZEN: begin
            fdc_fine <= 1'b0;
            if (timer == 10'(RETURN_CYCLES - 1)) begin
              if (!cal_done) begin
                next         = SEARCH;
                sweep        <= 1'b1;
                search_index <= '0;
                p            <= '0;
                search_low   <= 4'd0;
                search_top   <= 4'd8;
                probe_dir    <= DIR_NONE;
                band         <= 3'd4;
              end else begin
                next = START;
              end
            end
          end

          default: ;
        endcase

        // a ratio write: refuse it, or abandon what runs and retarget with the gate closed
        if (pend_valid && serving && !write_ctrl) begin
          pend_valid <= 1'b0;
          if (!pend_ok) begin
            range_err <= 1'b1;
          end else begin
            {ctrl_relock, ctrl_preset, ctrl_ratio} <= pend_data;
            target  <= pend_ratio[2:0];
            retried <= 1'b0;
            lock    <= 1'b0;
            if (state == LOCKED || state == UNLOCKED) next = CLOSE;
            else if (state != CLOSE)                  next = STOP;
          end
        end
      end

      // entry into a state
      if (next != state) begin
        timer       <= '0;
        clean_count <= '0;
        error_count <= '0;
      end
      state    <= next;
      busy     <= !(next == IDLE || next == HOLD || next == LOCKED || next == UNLOCKED);
      running  = next == ACQUIRE || next == LOCKED || next == UNLOCKED || next == HOLD || next == CLOSE;
      gate_reg <= next == LOCKED || next == UNLOCKED;
      pfd_reg  <= running;
      fdc_reg  <= next == CONVERT || next == SEARCH;
      pre_reg  <= next == PRECHARGE;

      // boost from the release edge until the loop is clean
      boost_reg <= next == ACQUIRE && (state != ACQUIRE || (boost_reg && !boost_end));
      if (next != FROZEN) begin
        ring_en <= running;
        div_rst <= !running;
      end
    end
  end

  // a lost reference closes the gate and holds the loop without waiting for a reference edge
  assign gate   = gate_reg & ~lor_wdog;
  assign pfd_en = pfd_reg & ~lor_wdog;
  assign fdc_en = fdc_reg & ~lor_wdog;
  assign pre_go = pre_reg & ~lor_wdog;

  // The boost ends as the loop freezes, so a frozen loop holds the table's code. lor_wdog rises
  // only after 8 watchdog cycles without a reference edge, never next to a change of boost_reg.
  assign boost = boost_reg & ~lor_wdog;
  assign code  = !boost ? {1'b0, code_base} : code_base > 4'd7 ? 5'd31 : {code_base[2:0], 2'b00};

endmodule
