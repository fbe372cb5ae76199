// MOLT calibration SAR

module molt_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [6:0] trim,
    output logic       cal,
    output logic       eq,
    output logic       done
);

    // Sequence, in rising edges of clk after reset release
    localparam logic [3:0] CalStart    = 4'd1;
    localparam logic [3:0] SearchStart = 4'd3;
    localparam logic [3:0] SearchEnd   = 4'd10;
    localparam logic [3:0] DoneCycle   = 4'd13;

    localparam logic [6:0] MidCode = 7'b1000000;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [6:0] trial;
    logic       searching;
    logic       equalize_enable;

    // Count cycles, then hold so nothing toggles after done
    assign next_cycle = (cycle == DoneCycle) ? cycle : cycle + 4'd1;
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

    assign eq = clk & equalize_enable;

endmodule
