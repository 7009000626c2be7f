// Bench controller that drives the pixel, the reference and the ripple source and judges dout.

// The ngspice d_cosim shim tests output bits with an int-sized mask, so every output port is
// kept at 32 bits or less. Both output ports are 32 bits wide because Verilator sorts ports by
// C type, and ports of one type keep their declaration order (amp first, then stat).
module bench_ctl (
    input  logic [5:0]  in,   // {mode[2:0], dout, sync, clk}
    output logic [31:0] amp,  // {ref_amp, col_amp}
    output logic [31:0] stat  // {result, 3'b0, at_edge, kind[3:0], rip_phase[2:0], rip_en, done, ref_win, pix_tx, pix_rst}
);

  // MODES
  localparam logic [2:0] MODE_CHANNEL  = 3'd0;
  localparam logic [2:0] MODE_OFFSET   = 3'd1;
  localparam logic [2:0] MODE_RIPPLE   = 3'd2;  // ripple read from the latch inputs
  localparam logic [2:0] MODE_WAKE     = 3'd3;
  localparam logic [2:0] MODE_SEARCH   = 3'd4;  // ripple by full search
  localparam logic [2:0] MODE_RANDOM   = 3'd5;
  localparam logic [2:0] MODE_UNRESET  = 3'd6;  // wake-up pattern, pixel left unreset while powered down
  localparam logic [2:0] MODE_WAKE_LOW = 3'd7;  // wake-up pattern that starts on the low step

  // CONVERSION KINDS
  localparam logic [3:0] KIND_IDLE   = 4'd0;  // warm-up, and every conversion after done
  localparam logic [3:0] KIND_COARSE = 4'd1;
  localparam logic [3:0] KIND_HIGH   = 4'd2;
  localparam logic [3:0] KIND_LOW    = 4'd3;
  localparam logic [3:0] KIND_BASE   = 4'd4;
  localparam logic [3:0] KIND_PHASE  = 4'd5;
  localparam logic [3:0] KIND_SETTLE = 4'd6;
  localparam logic [3:0] KIND_FINE   = 4'd7;
  localparam logic [3:0] KIND_SCORED = 4'd8;

  // SCHEDULE
  localparam logic [7:0] WARM_CONV   = 8'd5;
  localparam logic [7:0] SCORED_CONV = 8'd100;
  localparam logic [7:0] EVENT_CONV  = 8'd55;  // scored conversion 50, a 300 uV slot followed by 700 uV
  localparam logic [3:0] LAST_SEARCH = 4'd8;   // search 0 without ripple, 1 to 8 at phases 0 to 7

  // AMPLITUDES IN UV
  localparam logic signed [15:0] REF_UV      = 16'sd500;
  localparam logic signed [15:0] LOW_UV      = 16'sd300;
  localparam logic signed [15:0] HIGH_UV     = 16'sd700;
  localparam logic signed [15:0] EVENT_UV    = 16'sd20000;
  localparam logic signed [15:0] ELECTRON_UV = 16'sd1000;
  localparam logic signed [15:0] CHORD_UV    = 16'sd100;

  // SEARCH SPANS
  // Both searches run on col_amp - ref_amp. The coarse one takes 10 steps of 4 uV from
  // -2048 uV, and the fine one 8 steps of 2 uV from 256 uV below the coarse threshold.
  localparam logic signed [15:0] COARSE_LOW   = -16'sd2048;
  localparam logic [1:0]         COARSE_SHIFT = 2'd2;
  localparam logic [9:0]         COARSE_FIRST = 10'h200;
  localparam logic signed [15:0] FINE_HALF    = 16'sd256;
  localparam logic [1:0]         FINE_SHIFT   = 2'd1;
  localparam logic [9:0]         FINE_FIRST   = 10'h080;

  // PHOTON SEQUENCE
  // floor(2^32 * P(n <= k)) for Poisson arrivals with a mean of one electron
  localparam logic [31:0] POISSON_BOUNDS [9] = '{
    32'h5e2d58d8, 32'hbc5ab1b1, 32'heb715e1d, 32'hfb239797, 32'hff1025f5,
    32'hffd90f3b, 32'hfffa8b71, 32'hffff540c, 32'hffffed1f
  };
  localparam logic [31:0] SEED = 32'h9e3779b9;

  logic clk, sync, dout;
  logic [2:0] mode;
  assign {mode, dout, sync, clk} = in;

  logic pix_rst, pix_tx, ref_win, done, rip_en, at_edge;
  logic [2:0] rip_phase;
  logic [3:0] kind;
  logic signed [15:0] col_amp, ref_amp, result;
  assign amp  = {ref_amp, col_amp};
  assign stat = {result, 3'b0, at_edge, kind, rip_phase, rip_en, done, ref_win, pix_tx, pix_rst};

  // CYCLE COUNTER
  // sync is high in cycle 0, so it is first seen on the edge that starts cycle 1.
  logic       locked, locked_next;
  logic [4:0] cycle, cycle_next;
  logic       sync_lost;
  logic       wake;
  assign wake        = mode inside {MODE_WAKE, MODE_UNRESET, MODE_WAKE_LOW};
  assign cycle_next  = sync ? 5'd1 : cycle + 5'd1;
  assign locked_next = (locked && !sync_lost) | sync;

  // In the wake-up patterns a missing sync means the channel was powered down. The lock is then
  // dropped, so the pixel is held in reset (or, in the unreset pattern, left as it is) and the
  // next sync restarts the timing as after rst_n.
  assign sync_lost = wake && locked && cycle == 5'd0 && !sync;

  // dout of a conversion changes at the end of its cycle 30 and holds until the end of cycle 30
  // of the next one. It is therefore read on the edge that closes cycle 31, where it belongs to
  // the conversion that is ending and to the col_amp still on the output. The edge one cycle
  // earlier would see the previous conversion's decision.
  logic boundary;
  assign boundary = locked && cycle == 5'd31;

  // SEARCH STATE
  logic [7:0]  conv;           // conversion that is running
  logic [9:0]  code, mask, full;
  logic [1:0]  shift;
  logic signed [15:0] low;     // col_amp - ref_amp of code 0
  logic signed [15:0] threshold;
  logic        repeated;
  logic [3:0]  search;

  logic [9:0]  code_next;
  logic        last_step, edge_next;
  logic signed [15:0] found;
  assign code_next = dout ? code : code | mask;
  assign last_step = mask == 10'd1;
  assign edge_next = code_next == 10'd0 || code_next == full;

  function automatic logic signed [15:0] trial(input logic [9:0] value);
    return low + $signed({6'b0, value} << shift);
  endfunction

  // A result inside the span is the middle of its last step, and one at either end is that end.
  assign found = edge_next ? trial(code_next) : trial(code_next) + $signed(16'd1 << (shift - 2'd1));

  // SCORING
  logic       scored_next;
  logic [7:0] scored_count, error_count;
  assign scored_next  = conv + 8'd1 >= WARM_CONV;
  assign scored_count = result[15:8] + 8'd1;
  assign error_count  = result[7:0] + {7'b0, dout != (col_amp > ref_amp)};

  // PHOTON DRAW
  // The whole word of the linear congruential generator is compared, so its weak low bits do
  // not matter.
  logic [31:0] rng, draw;
  logic [3:0]  electrons;
  always_comb begin
    draw = rng * 32'd1664525 + 32'd1013904223;
    electrons = 4'd0;
    for (int k = 0; k < 9; k++) if (draw >= POISSON_BOUNDS[k]) electrons = 4'(k + 1);
  end

  function automatic logic signed [15:0] pattern_amp(input logic [7:0] index);
    if (index == EVENT_CONV) return EVENT_UV;
    return index[0] ? LOW_UV : HIGH_UV;
  endfunction

  // The unreset and low wake-up patterns start on the other step.
  function automatic logic signed [15:0] wake_amp(input logic [7:0] index);
    return index[0] ^ (mode inside {MODE_UNRESET, MODE_WAKE_LOW}) ? LOW_UV : HIGH_UV;
  endfunction

  initial begin
    locked    = 1'b0;
    cycle     = 5'd0;
    conv      = 8'd0;
    pix_rst   = 1'b1;
    pix_tx    = 1'b0;
    ref_win   = 1'b0;
    done      = 1'b0;
    rip_en    = 1'b0;
    rip_phase = 3'd0;
    kind      = KIND_IDLE;
    at_edge   = 1'b0;
    col_amp   = 16'sd0;
    ref_amp   = REF_UV;
    result    = 16'sd0;
    code      = 10'd0;
    mask      = 10'd0;
    full      = 10'd0;
    shift     = COARSE_SHIFT;
    low       = COARSE_LOW;
    threshold = 16'sd0;
    repeated  = 1'b0;
    search    = 4'd0;
    rng       = SEED;
  end

  // PIXEL AND REFERENCE TIMING
  // The pixel is held in reset until the first sync.
  always_ff @(posedge clk) begin
    cycle   <= cycle_next;
    locked  <= locked_next;
    pix_rst <= locked_next ? cycle_next == 5'd19 || cycle_next == 5'd20 : mode != MODE_UNRESET;
    pix_tx  <= locked_next && cycle_next == 5'd12;
    ref_win <= locked_next && cycle_next >= 5'd12 && cycle_next <= 5'd18;
  end

  // PER-CONVERSION UPDATE
  always_ff @(posedge clk) begin
    if (!locked) begin
      case (mode)
        MODE_WAKE, MODE_UNRESET, MODE_WAKE_LOW: col_amp <= wake_amp(conv);
        MODE_CHANNEL: col_amp <= pattern_amp(8'd0);
        MODE_RANDOM:  col_amp <= 16'sd0;
        default:      col_amp <= REF_UV;
      endcase

    end else if (boundary && wake) begin
      // WAKE-UP PATTERN
      // conv counts every conversion whose sync was seen, including one cut short by pd.
      conv    <= conv + 8'd1;
      col_amp <= wake_amp(conv + 8'd1);

    end else if (boundary && mode == MODE_RANDOM) begin
      // PHOTON SEQUENCE
      // The draws go on after done, so a long run shows the statistics of the sequence.
      rng     <= draw;
      col_amp <= ELECTRON_UV * $signed({12'b0, electrons});
      if (!done) begin
        conv <= conv + 8'd1;
        kind <= scored_next ? KIND_SCORED : KIND_IDLE;
        if (conv >= WARM_CONV) result <= {scored_count, error_count};
        if (conv == WARM_CONV + SCORED_CONV - 8'd1) begin
          done <= 1'b1;
          kind <= KIND_IDLE;
        end
      end

    end else if (boundary && mode == MODE_CHANNEL && !done) begin
      // CHANNEL PATTERN
      conv <= conv + 8'd1;
      kind <= scored_next ? KIND_SCORED : KIND_IDLE;
      if (conv >= WARM_CONV) result <= {scored_count, error_count};
      if (conv == WARM_CONV + SCORED_CONV - 8'd1) begin
        done    <= 1'b1;
        kind    <= KIND_IDLE;
        col_amp <= 16'sd0;
      end else begin
        col_amp <= pattern_amp(conv + 8'd1);
      end

    end else if (boundary && mode inside {MODE_OFFSET, MODE_RIPPLE, MODE_SEARCH} && !done) begin
      conv <= conv + 8'd1;

      case (kind)
        KIND_IDLE: begin
          // COARSE SEARCH START
          if (conv == WARM_CONV - 8'd1) begin
            kind    <= KIND_COARSE;
            code    <= 10'd0;
            mask    <= COARSE_FIRST;
            full    <= (COARSE_FIRST << 1) - 10'd1;
            shift   <= COARSE_SHIFT;
            low     <= COARSE_LOW;
            col_amp <= REF_UV + COARSE_LOW + $signed({6'b0, COARSE_FIRST} << COARSE_SHIFT);
          end
        end

        KIND_COARSE, KIND_FINE: begin
          // SEARCH STEP
          code <= code_next;
          mask <= mask >> 1;
          if (!last_step) begin
            col_amp <= REF_UV + trial(code_next | (mask >> 1));
          end else begin
            result  <= found;
            at_edge <= edge_next;
            if (kind == KIND_COARSE) threshold <= found;

            if (kind == KIND_COARSE && mode == MODE_OFFSET) begin
              done    <= 1'b1;
              kind    <= KIND_IDLE;
              col_amp <= REF_UV;
            end else if (kind == KIND_COARSE && mode == MODE_RIPPLE) begin
              kind     <= KIND_HIGH;
              repeated <= 1'b0;
              col_amp  <= REF_UV + found + CHORD_UV;
            end else if (kind == KIND_COARSE) begin
              kind    <= KIND_SETTLE;
              search  <= 4'd0;
              col_amp <= REF_UV + found;
            end else if (search == LAST_SEARCH) begin
              done    <= 1'b1;
              kind    <= KIND_IDLE;
              rip_en  <= 1'b0;
              col_amp <= REF_UV;
            end else begin
              kind      <= KIND_SETTLE;
              search    <= search + 4'd1;
              rip_en    <= 1'b1;
              rip_phase <= search[2:0];
              col_amp   <= REF_UV + threshold;
            end
          end
        end

        KIND_HIGH, KIND_LOW, KIND_BASE: begin
          // CHORD AND BASE, EACH READ ON THE SECOND OF TWO CONVERSIONS
          repeated <= !repeated;
          if (repeated) begin
            case (kind)
              KIND_HIGH: begin
                kind    <= KIND_LOW;
                col_amp <= REF_UV + threshold - CHORD_UV;
              end
              KIND_LOW: begin
                kind    <= KIND_BASE;
                col_amp <= REF_UV + threshold;
              end
              default: begin
                kind      <= KIND_PHASE;
                rip_en    <= 1'b1;
                rip_phase <= 3'd0;
              end
            endcase
          end
        end

        KIND_PHASE: begin
          // RIPPLE PHASES
          if (rip_phase != 3'd7) begin
            rip_phase <= rip_phase + 3'd1;
          end else begin
            done    <= 1'b1;
            kind    <= KIND_IDLE;
            rip_en  <= 1'b0;
            col_amp <= REF_UV;
          end
        end

        KIND_SETTLE: begin
          // FINE SEARCH START
          kind    <= KIND_FINE;
          code    <= 10'd0;
          mask    <= FINE_FIRST;
          full    <= (FINE_FIRST << 1) - 10'd1;
          shift   <= FINE_SHIFT;
          low     <= threshold - FINE_HALF;
          col_amp <= REF_UV + threshold - FINE_HALF + $signed({6'b0, FINE_FIRST} << FINE_SHIFT);
        end

        default: ;
      endcase
    end
  end

endmodule
