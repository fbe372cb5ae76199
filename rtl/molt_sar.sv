// MOLT calibration SAR

module molt_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       comp,
    input  logic       regulated,
    output logic [6:0] trim,
    output logic       cal,
    output logic       eq,
    output logic       done,
    output logic       valid
);

    // Sequence, in rising edges of clk after reset release or core_up rising
    // cal rises as soon as ready has passed its synchroniser, so the hold
    // amplifier finishes the core's start-up with the sink filter bypassed.
    // That takes 1.5 to 3 us, where the closed loop would wait tens of
    // microseconds for the filter.
    localparam logic [3:0] CalStart    = 4'd1;
    localparam logic [3:0] SearchStart = 4'd3;
    localparam logic [3:0] SearchEnd   = 4'd10;
    localparam logic [3:0] DoneCycle   = 4'd12;

    localparam logic [6:0] MidCode = 7'b1000000;

    // Wait after done or after the monitor reports regulation, in clk cycles
    // At the slow corner the output stage's sink bias takes about 16 us after
    // close, and about 14 us after a brown-out, to bring the reading within
    // 0.1 C, while the monitor clears within about 1 us of the supply's
    // return. valid rises HoldCycles + 1 edges after done, or HoldCycles + 3
    // edges after regulated rises, whichever is later.
    localparam int HoldCycles = 16;
    localparam int HoldWidth  = $clog2(HoldCycles + 1);
    localparam logic [HoldWidth-1:0] HoldFull = HoldWidth'(HoldCycles);

    logic [1:0]             ready_sync;
    logic                   core_up;
    logic [3:0]             cycle;
    logic [3:0]             next_cycle;
    logic [6:0]             trial;
    logic                   searching;
    logic                   equalize_enable;
    logic                   equalize_allowed;
    logic [1:0]             regulated_sync;
    logic [HoldWidth-1:0]   hold_count;
    logic                   valid_clear_n;

    // Synchronise ready
    // A drop of ready clears both flops at once, and its release reaches
    // the sequence through both. rst_n leaves them alone, so a later reset
    // starts at once.
    always_ff @(posedge clk or negedge ready) begin
        if (!ready) begin
            ready_sync <= 2'b00;
        end else begin
            ready_sync <= {ready_sync[0], 1'b1};
        end
    end

    assign core_up = ready_sync[1];

    // Count cycles, then hold so nothing toggles after done
    assign next_cycle = !core_up              ? 4'd0 :
                        (cycle == DoneCycle)  ? cycle : cycle + 4'd1;
    assign searching  = (cycle >= SearchStart) && (cycle < SearchEnd);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 4'd0;
            cal   <= 1'b0;
            done  <= 1'b0;
        end else begin
            cycle <= next_cycle;
            cal   <= (next_cycle >= CalStart) && (next_cycle < SearchEnd);
            done  <= (next_cycle == DoneCycle);
        end
    end

    // Decide one bit per cycle, MSB first
    // Comparator polarity: comp high keeps the trial bit, so comp must be
    // high while the code still has to rise.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim  <= MidCode;
            trial <= MidCode;
        end else if (!core_up) begin
            trim  <= MidCode;
            trial <= MidCode;
        end else if (searching) begin
            trim  <= (comp ? trim : trim & ~trial) | (trial >> 1);
            trial <= trial >> 1;
        end
    end

    // Gate the equalize pulse
    // The enable is retimed on the falling edge so that it only changes while
    // clk is low, which keeps eq free of runt pulses at the first and last
    // search edges.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            equalize_enable <= 1'b0;
        end else begin
            equalize_enable <= (next_cycle >= SearchStart) && (next_cycle < SearchEnd);
        end
    end

    // End eq at once when ready drops
    // The rest of the sequence only sees the drop at the next rising edge, so
    // without this flop one more eq pulse could follow with the loop already
    // closed. It is set again on a falling edge to keep clean edges on eq.
    always_ff @(negedge clk or negedge ready) begin
        if (!ready) begin
            equalize_allowed <= 1'b0;
        end else begin
            equalize_allowed <= 1'b1;
        end
    end

    assign eq = clk & equalize_enable & equalize_allowed;

    // Synchronise regulated and count the hold time after done
    // A loss of regulation clears the count at once. The code is kept, because
    // the offset it cancels is the amplifier's and a brown-out does not move
    // it, and before done the count stays at zero, so the monitor never
    // reaches the search.
    always_ff @(posedge clk or negedge regulated) begin
        if (!regulated) begin
            regulated_sync <= 2'b00;
            hold_count     <= '0;
        end else begin
            regulated_sync <= {regulated_sync[0], 1'b1};
            if (!done) begin
                hold_count <= '0;
            end else if (regulated_sync[1] && hold_count != HoldFull) begin
                hold_count <= hold_count + 1'b1;
            end
        end
    end

    // Drop valid at once on a loss of regulation, a drop of ready or a reset
    // The clear is asynchronous because the reading leaves its band a few
    // nanoseconds into a supply dip. It only ever lowers valid, so a glitch
    // on regulated costs a hold time and nothing else.
    assign valid_clear_n = rst_n & ready & regulated;

    always_ff @(posedge clk or negedge valid_clear_n) begin
        if (!valid_clear_n) begin
            valid <= 1'b0;
        end else begin
            valid <= done && (hold_count == HoldFull);
        end
    end

endmodule
