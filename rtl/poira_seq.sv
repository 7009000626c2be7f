// Phase sequencer of the Poira column readout channel.

module poira_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    output logic [31:0] phase
);

    localparam int WAKE_CLAMP   = 10;    // stage-1 gates pulled up onto their diodes, columns boosted
    localparam int WAKE_DECAY   = 2;     // diodes alone, while the columns recover from the boost
    localparam int WAKE_REPLAY  = 13;    // cycles 19 to 31 of the table
    localparam int WAKE_STRETCH = WAKE_CLAMP + WAKE_DECAY + WAKE_REPLAY;
    localparam int WAKE_WIDTH   = $clog2(WAKE_STRETCH + 1);

    localparam logic [WAKE_WIDTH-1:0] WAKE_LAST  = WAKE_WIDTH'(WAKE_STRETCH);
    localparam logic [4:0]            LAST_CYCLE = 31;

    // PHASE BITS
    localparam int EQ      = 0;
    localparam int PUP     = 1;
    localparam int EQ1     = 2;
    localparam int PUP1    = 3;
    localparam int DIO1    = 4;
    localparam int DIO2    = 5;
    localparam int DIO3    = 6;
    localparam int DIO4    = 7;
    localparam int PRC1    = 8;
    localparam int PRC2    = 9;
    localparam int PRC3    = 10;
    localparam int PRC4    = 11;
    localparam int SRC1    = 12;
    localparam int SRP2    = 13;
    localparam int SRP3    = 14;
    localparam int SRP4    = 15;
    localparam int FLW2    = 16;
    localparam int FLW3    = 17;
    localparam int FLW4    = 18;
    localparam int DRX1    = 19;
    localparam int KICK2   = 20;
    localparam int KICK3   = 21;
    localparam int KICK4   = 22;
    localparam int DRN1    = 23;
    localparam int DRN2    = 24;
    localparam int DRN3    = 25;
    localparam int DRN4    = 26;
    localparam int LAT     = 27;
    localparam int XFER    = 28;
    localparam int SINK_ON = 29;
    localparam int VALID   = 30;
    localparam int SYNC    = 31;

    // Source resets and the kick lines of stages 2 to 4 high, everything else off. The
    // precharge is off too, because an off drain switch under a precharged output leaks at ff.
    localparam logic [31:0] PHASE_OFF  = 32'h0070f000;

    // Lines held off while the wake-up stretch replays the end of a conversion
    localparam logic [31:0] WAKE_QUIET = (32'd1 << DRX1) | (32'd1 << DRN1) | (32'd1 << DRN2) | (32'd1 << DRN3)
                                       | (32'd1 << DRN4) | (32'd1 << LAT) | (32'd1 << XFER);

    // OUTPUT POLARITY
    // Each phase line passes one inverter in the phase drivers, so these lines
    // leave the sequencer inverted to reach their switches in the table's sense.
    // XFER and SINK_ON feed two-inverter chains that make both senses.
    localparam logic [31:0] INVERTED = (32'd1 << EQ1) | (32'd1 << DIO1) | (32'd1 << SRC1)
                                     | (32'd1 << FLW2) | (32'd1 << FLW3) | (32'd1 << FLW4)
                                     | (32'd1 << KICK2) | (32'd1 << KICK3) | (32'd1 << KICK4)
                                     | (32'd1 << LAT);

    // PHASE TABLE
    function automatic logic between(input logic [4:0] cycle, input logic [4:0] first,
                                     input logic [4:0] last);
        between = cycle >= first && cycle <= last;
    endfunction

    // Stage 1 is pre-reset from cycle 19, with the pixel reset and right after its
    // own freeze, and its gates stay equalised until the column has returned (cycle
    // 23). Its diode settles from cycle 24 to cycle 3 of the next conversion with its
    // source floating, so the settle charge lifts the source to the level that both
    // fires start from. The diode opens at cycle 4, six cycles before the
    // first fire, so the column has recovered from the settle current. Each fire pulls
    // the source to vss for one cycle with the drains open and then closes the drains,
    // crossed before the pixel transfer of cycle 12 and straight after it. The outputs
    // are precharged once, so they keep the difference of the two fires. Stages 2 to 4
    // are pre-reset together after the last freeze and settle from cycle 30.
    function automatic logic [31:0] table_row(input logic [4:0] cycle);
        logic [31:0] row;
        row          = '0;
        row[EQ]      = between(cycle, 28, 29);
        row[PUP]     = between(cycle, 28, 28);
        row[EQ1]     = between(cycle, 19, 23);
        row[PUP1]    = between(cycle, 19, 19);
        row[DIO1]    = between(cycle, 0, 3) | between(cycle, 24, 31);
        row[DIO2]    = between(cycle, 0, 8) | between(cycle, 30, 31);
        row[DIO3]    = between(cycle, 0, 13) | between(cycle, 30, 31);
        row[DIO4]    = between(cycle, 0, 15) | between(cycle, 30, 31);
        row[PRC1]    = between(cycle, 0, 7) | between(cycle, 28, 31);
        row[PRC2]    = between(cycle, 0, 12) | between(cycle, 16, 18) | between(cycle, 28, 31);
        row[PRC3]    = between(cycle, 0, 14) | between(cycle, 19, 21) | between(cycle, 28, 31);
        row[PRC4]    = between(cycle, 0, 16) | between(cycle, 22, 24);
        row[SRC1]    = between(cycle, 9, 9) | between(cycle, 15, 15) | between(cycle, 19, 23);
        row[SRP2]    = between(cycle, 0, 15) | between(cycle, 28, 31);
        row[SRP3]    = between(cycle, 0, 18) | between(cycle, 28, 31);
        row[SRP4]    = between(cycle, 0, 21) | between(cycle, 28, 31);
        row[FLW2]    = between(cycle, 16, 18);
        row[FLW3]    = between(cycle, 19, 21);
        row[FLW4]    = between(cycle, 22, 24);
        row[KICK2]   = between(cycle, 0, 18) | between(cycle, 28, 31);
        row[KICK3]   = between(cycle, 0, 21) | between(cycle, 28, 31);
        row[KICK4]   = between(cycle, 0, 24) | between(cycle, 28, 31);
        row[DRX1]    = between(cycle, 10, 11);
        row[DRN1]    = between(cycle, 16, 17);
        row[DRN2]    = between(cycle, 16, 21);
        row[DRN3]    = between(cycle, 19, 24);
        row[DRN4]    = between(cycle, 22, 27);
        row[LAT]     = between(cycle, 28, 31);
        row[XFER]    = between(cycle, 30, 30);
        row[SINK_ON] = 1'b1;
        row[SYNC]    = between(cycle, 0, 0);
        table_row = row;
    endfunction

    // A long power-down leaves the stage-1 gates near vss and the columns high, and a diode can only
    // settle them from above. The stretch therefore first pulls the gates up onto their diodes with
    // the source at vss, while a boost branch on each column (on while PUP1 and DIO1 are both on)
    // brings both columns down. The diodes then hold the gates alone while the columns recover, and
    // cycles 19 to 31 of the table follow with no fire, latch or transfer, so the first conversion
    // starts from the same pre-resets and settles as every later one. VALID stays low through the
    // stretch and the first conversion.
    localparam logic [31:0] WAKE_CLAMP_ROW = PHASE_OFF | (32'd1 << SINK_ON) | (32'd1 << EQ1) | (32'd1 << DIO1);
    localparam logic [4:0]  REPLAY_BEFORE  = 5'(31 - WAKE_REPLAY);   // cycle before the first replayed one

    function automatic logic [31:0] wake_row(input logic [WAKE_WIDTH-1:0] count);
        logic [31:0] row;
        if (count <= WAKE_WIDTH'(WAKE_CLAMP))
            row = WAKE_CLAMP_ROW | (32'd1 << PUP1);
        else if (count <= WAKE_WIDTH'(WAKE_CLAMP + WAKE_DECAY))
            row = WAKE_CLAMP_ROW;
        else
            row = table_row(5'(count - WAKE_WIDTH'(WAKE_CLAMP + WAKE_DECAY)) + REPLAY_BEFORE) & ~WAKE_QUIET;
        wake_row = row;
    endfunction

    // RELEASE SYNCHRONISER
    // pd and reset set both flip-flops at once, and only their release waits
    // for two clk edges. The phase flip-flops below are forced through hold, so
    // power-down needs no clk edge.
    logic       clear;
    logic [1:0] release_sync;
    logic       hold;

    assign clear = pd | ~rst_n;

    always_ff @(posedge clk or posedge clear) begin
        if (clear) release_sync <= 2'b11;
        else       release_sync <= {release_sync[0], 1'b0};
    end

    assign hold = release_sync[1];

    // COUNTERS
    logic [WAKE_WIDTH-1:0] wake_count;    // wake-up cycles entered
    logic                  running;
    logic [4:0]            cycle;

    logic [WAKE_WIDTH-1:0] next_wake_count;
    logic                  next_running;
    logic [4:0]            next_cycle;
    logic                  next_valid;

    always_comb begin
        next_wake_count = wake_count;
        next_running    = running;
        next_cycle      = cycle;
        next_valid      = phase[VALID];

        if (running) begin
            next_cycle = cycle + 5'd1;
            if (cycle == LAST_CYCLE) next_valid = 1'b1;
        end else if (wake_count == WAKE_LAST) begin
            next_running = 1'b1;
            next_cycle   = '0;
        end else begin
            next_wake_count = wake_count + 1'b1;
        end
    end

    // STATE AND PHASE REGISTERS
    // The phase word is decoded from the next state and registered, so every
    // phase line changes only just after a rising clk edge and never glitches.
    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            wake_count <= '0;
            running    <= 1'b0;
            cycle      <= '0;
            phase      <= PHASE_OFF ^ INVERTED;
        end else begin
            wake_count <= next_wake_count;
            running    <= next_running;
            cycle      <= next_cycle;
            if (next_running) begin
                phase        <= table_row(next_cycle) ^ INVERTED;
                phase[VALID] <= next_valid;
            end else begin
                phase <= wake_row(next_wake_count) ^ INVERTED;
            end
        end
    end

endmodule
