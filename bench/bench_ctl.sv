// Bench controller that drives the pixel, the reference and the ripple source and judges dout.

// The ngspice d_cosim shim tests output bits with an int-sized mask, so every output port is
// kept at 32 bits or less. Both output ports are 32 bits wide because Verilator sorts ports by
// C type, and ports of one type keep their declaration order (amp first, then stat).
module bench_ctl (
    input  logic [4:0]  in,   // {mode[1:0], dout, sync, clk}
    output logic [31:0] amp,  // {ref_amp, col_amp}
    output logic [31:0] stat  // {result, 6'b0, tag[2:0], rip_phase[1:0], rip_en, done, ref_win, pix_tx, pix_rst}
);

  // SCHEDULE
  localparam logic [7:0] WARM_CONV    = 8'd5;
  localparam logic [7:0] SCORED_CONV  = 8'd100;
  localparam logic [7:0] EVENT_CONV   = 8'd56;   // scored conversion 51, a 700 uV slot
  localparam logic [7:0] COARSE_CONV  = 8'd12;
  localparam logic [7:0] RIPPLE_START = WARM_CONV + COARSE_CONV;

  // AMPLITUDES IN UV
  localparam logic signed [15:0] REF_UV   = 16'sd500;
  localparam logic signed [15:0] LOW_UV   = 16'sd300;
  localparam logic signed [15:0] HIGH_UV  = 16'sd700;
  localparam logic signed [15:0] EVENT_UV = 16'sd20000;
  localparam logic signed [15:0] FINE_LOW = -16'sd160;
  localparam logic signed [15:0] FINE_LSB = 16'sd5;

  logic clk, sync, dout;
  logic [1:0] mode;
  assign {mode, dout, sync, clk} = in;

  logic pix_rst, pix_tx, ref_win, done, rip_en;
  logic [1:0] rip_phase;
  logic [2:0] tag;
  logic signed [15:0] col_amp, ref_amp, result;
  assign amp  = {ref_amp, col_amp};
  assign stat = {result, 6'b0, tag, rip_phase, rip_en, done, ref_win, pix_tx, pix_rst};

  // CYCLE COUNTER
  // sync is high in cycle 0, so it is first seen on the edge that starts cycle 1.
  logic       locked, locked_next;
  logic [4:0] cycle, cycle_next;
  logic       sync_lost;
  assign cycle_next  = sync ? 5'd1 : cycle + 5'd1;
  assign locked_next = (locked && !sync_lost) | sync;

  // In the wake-up pattern a missing sync means the channel was powered down. The lock is then
  // dropped, so the pixel is held in reset and the next sync restarts the timing as after rst_n.
  assign sync_lost = mode == 2'd3 && locked && cycle == 5'd0 && !sync;

  // dout of a conversion changes at the end of its cycle 30 and holds until the end of cycle 30
  // of the next one. It is therefore read on the edge that closes cycle 31, where it belongs to
  // the conversion that is ending and to the col_amp still on the output. The edge one cycle
  // earlier would see the previous conversion's decision.
  logic boundary;
  assign boundary = locked && cycle == 5'd31;

  // SEARCH STATE
  logic [7:0]  conv;         // conversion that is running
  logic [11:0] code, mask;
  logic [5:0]  fine_code, fine_mask;
  logic signed [15:0] threshold [5];
  logic [2:0]  show;

  logic [11:0] code_next;
  logic [5:0]  fine_code_next;
  logic [4:0]  ripple_conv;  // 2 settling and 6 search conversions a phase
  logic [1:0]  ripple_index;
  logic [2:0]  ripple_step;
  assign code_next      = dout ? code : code | mask;
  assign fine_code_next = dout ? fine_code : fine_code | fine_mask;
  assign ripple_conv    = conv[4:0] - RIPPLE_START[4:0];
  assign ripple_index   = ripple_conv[4:3];
  assign ripple_step    = ripple_conv[2:0];

  function automatic logic signed [15:0] pattern_amp(input logic [7:0] index);
    if (index == EVENT_CONV) return EVENT_UV;
    return index[0] ? LOW_UV : HIGH_UV;
  endfunction

  function automatic logic signed [15:0] wake_amp(input logic [7:0] index);
    return index[0] ? LOW_UV : HIGH_UV;
  endfunction

  function automatic logic signed [15:0] fine_amp(input logic [5:0] fine);
    return threshold[0] + FINE_LOW + FINE_LSB * $signed({10'b0, fine});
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
    rip_phase = 2'd0;
    tag       = 3'd0;
    col_amp   = 16'sd0;
    ref_amp   = REF_UV;
    result    = 16'sd0;
    code      = 12'd0;
    mask      = 12'd0;
    fine_code = 6'd0;
    fine_mask = 6'd0;
    show      = 3'd0;
    for (int i = 0; i < 5; i++) threshold[i] = 16'sd0;
  end

  // PIXEL AND REFERENCE TIMING
  // The pixel is held in reset until the first sync.
  always_ff @(posedge clk) begin
    cycle   <= cycle_next;
    locked  <= locked_next;
    pix_rst <= !locked_next || cycle_next == 5'd19 || cycle_next == 5'd20;
    pix_tx  <= locked_next && cycle_next == 5'd12;
    ref_win <= locked_next && cycle_next >= 5'd12 && cycle_next <= 5'd18;
  end

  // PER-CONVERSION UPDATE
  always_ff @(posedge clk) begin
    if (!locked) begin
      if (mode == 2'd3) col_amp <= wake_amp(conv);
      else              col_amp <= mode == 2'd0 ? pattern_amp(8'd0) : REF_UV;
    end else if (boundary && done) begin
      if (mode == 2'd2) begin
        show   <= show == 3'd4 ? 3'd0 : show + 3'd1;
        result <= threshold[show];
        tag    <= show + 3'd1;
      end
    end else if (boundary) begin
      conv <= conv + 8'd1;

      if (mode == 2'd3) begin
        // WAKE-UP PATTERN
        // conv counts every conversion whose sync was seen, including one cut short by pd.
        col_amp <= wake_amp(conv + 8'd1);

      end else if (mode == 2'd0) begin
        // CHANNEL PATTERN
        if (conv >= WARM_CONV) begin
          result[15:8] <= result[15:8] + 8'd1;
          if (dout != (col_amp > ref_amp)) result[7:0] <= result[7:0] + 8'd1;
        end
        if (conv == WARM_CONV + SCORED_CONV - 8'd1) begin
          done    <= 1'b1;
          col_amp <= 16'sd0;
        end else begin
          col_amp <= pattern_amp(conv + 8'd1);
        end

      end else if (conv < WARM_CONV - 8'd1) begin
        col_amp <= REF_UV;

      end else if (conv == WARM_CONV - 8'd1) begin
        code    <= 12'd0;
        mask    <= 12'h800;
        col_amp <= 16'sh0800;

      end else if (conv < RIPPLE_START) begin
        // COARSE SEARCH
        code <= code_next;
        mask <= mask >> 1;
        if (mask != 12'd1) begin
          col_amp <= $signed({4'b0, code_next | (mask >> 1)});
        end else begin
          threshold[0] <= $signed({4'b0, code_next});
          result       <= $signed({4'b0, code_next});
          tag          <= 3'd1;
          if (mode == 2'd1) begin
            done    <= 1'b1;
            col_amp <= 16'sd0;
          end else begin
            rip_en    <= 1'b1;
            rip_phase <= 2'd0;
            col_amp   <= $signed({4'b0, code_next});
          end
        end

      end else if (ripple_step == 3'd1) begin
        // RIPPLE SEARCH
        fine_code <= 6'd0;
        fine_mask <= 6'h20;
        col_amp   <= fine_amp(6'h20);

      end else if (ripple_step >= 3'd2) begin
        fine_code <= fine_code_next;
        fine_mask <= fine_mask >> 1;
        if (fine_mask != 6'd1) begin
          col_amp <= fine_amp(fine_code_next | (fine_mask >> 1));
        end else begin
          threshold[ripple_index + 3'd1] <= fine_amp(fine_code_next);
          result <= fine_amp(fine_code_next);
          tag    <= {1'b0, ripple_index} + 3'd2;
          if (ripple_index == 2'd3) begin
            done    <= 1'b1;
            rip_en  <= 1'b0;
            col_amp <= 16'sd0;
          end else begin
            rip_phase <= ripple_index + 2'd1;
            col_amp   <= threshold[0];
          end
        end
      end
    end
  end

endmodule
