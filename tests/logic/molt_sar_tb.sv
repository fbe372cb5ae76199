// MOLT SAR testbench

`timescale 1ns / 1ps

module molt_sar_tb;

    localparam int Period      = 1000;
    localparam int Unit        = 50;
    localparam int LastCycle   = 16;
    localparam int ReportLimit = 40;
    localparam int DoneCycle   = 12;
    localparam int SyncCycles  = 2;
    localparam int CalLimit    = 20000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       ready = 1'b0;
    logic       regulated = 1'b1;
    logic       comp;
    logic [6:0] trim;
    logic       cal;
    logic       eq;
    logic       done;
    logic       valid;

    // Second SAR whose ready is unknown until the reset test drives it
    bit         ready_known = 1'b0;
    wire        power_up_ready = ready_known ? ready : 1'bx;
    logic [6:0] power_up_trim;
    logic       power_up_cal;
    logic       power_up_eq;
    logic       power_up_done;
    logic       power_up_valid;

    int offset_uv = 0;
    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;
    int runs = 0;
    int ready_runs = 0;
    int wake_edges;
    int valid_edge;
    int hold_edges;
    int edge_number = 0;
    int eq_rises = 0;
    int output_events = 0;
    bit equalized = 1'b0;
    time release_time;
    time done_time;

    molt_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ready (ready),
        .comp      (comp),
        .regulated (regulated),
        .trim      (trim),
        .cal       (cal),
        .eq        (eq),
        .done      (done),
        .valid     (valid)
    );

    molt_sar power_up (
        .clk   (clk),
        .rst_n (rst_n),
        .ready (power_up_ready),
        .comp      (comp),
        .regulated (regulated),
        .trim      (power_up_trim),
        .cal       (power_up_cal),
        .eq        (power_up_eq),
        .done      (power_up_done),
        .valid     (power_up_valid)
    );

    // Clock, rising edges at 500 ns + k us
    always #(Period / 2) clk = ~clk;

    // Comparator model
    // A decision is valid only in a cycle that began with an equalize pulse,
    // and is otherwise driven unknown, so a SAR that samples comp outside its
    // search picks up an x. The trial is compared half a code step low so
    // that the search rounds to the nearest code.
    function automatic logic decide(input logic [6:0] code, input int offset);
        int trial;
        if ((^code) === 1'bx) return 1'bx;
        trial = (2 * int'(code) - 127 - 1) * Unit;
        return (trial < offset);
    endfunction

    always @(posedge eq) begin
        equalized = 1'b1;
        eq_rises++;
    end

    always @(negedge clk) begin
        comp <= equalized ? decide(trim, offset_uv) : 1'bx;
        equalized = 1'b0;
    end

    // Count rising edges from the last release of rst_n
    always @(posedge clk) edge_number++;

    // Time the rise of done
    always @(posedge done) done_time = $time;

    // Count output events
    always @(trim or cal or eq or done) output_events++;

    // Reference code, the nearest one and the lower one on a tie
    function automatic logic [6:0] nearest_code(input int offset);
        int best;
        int best_distance;
        int distance;
        best = 0;
        best_distance = -1;
        for (int code = 0; code < 128; code++) begin
            distance = offset - (2 * code - 127) * Unit;
            if (distance < 0) distance = -distance;
            if (best_distance < 0 || distance < best_distance) begin
                best = code;
                best_distance = distance;
            end
        end
        return 7'(best);
    endfunction

    // Expected outputs after rising edge n of a calibration
    function automatic logic [6:0] expected_trim(input int n, input logic [6:0] final_code);
        int bit_index;
        logic [6:0] upper;
        if (n < 3) return 7'b1000000;
        if (n > 9) return final_code;
        bit_index = 9 - n;
        upper = final_code & ~((7'd1 << (bit_index + 1)) - 7'd1);
        return upper | (7'd1 << bit_index);
    endfunction

    function automatic int unknown_bits(input logic [10:0] value);
        int count = 0;
        for (int i = 0; i < 11; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        end
        return count;
    endfunction

    function automatic int unknown_outputs();
        return unknown_bits({valid, done, eq, cal, trim})
             + unknown_bits({power_up_valid, power_up_done, power_up_eq, power_up_cal,
                             power_up_trim});
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= ReportLimit) $display("FAIL %0t: %s", $time, message);
        if (failures == ReportLimit) $display("further failures are counted only");
    endtask

    // Compare the outputs with the sequence table
    task automatic check_cycle(input int n, input logic [6:0] final_code, input bit clock_high,
                               input string label);
        logic [6:0] trim_expected;
        logic       cal_expected;
        logic       eq_expected;
        logic       done_expected;
        trim_expected = expected_trim(n, final_code);
        cal_expected  = (n >= 1 && n <= 9);
        eq_expected   = clock_high && n >= 3 && n <= 9;
        done_expected = (n >= DoneCycle);
        checks++;
        if (trim !== trim_expected || cal !== cal_expected || eq !== eq_expected
            || done !== done_expected || valid !== 1'b0) begin
            fail($sformatf("%s cycle %0d clk %0d: trim %b cal %b eq %b done %b valid %b, expected %b %b %b %b 0",
                           label, n, clock_high, trim, cal, eq, done, valid,
                           trim_expected, cal_expected, eq_expected, done_expected));
        end
        check_power_up(label);
    endtask

    task automatic check_reset_state(input string label);
        checks++;
        if (trim !== 7'b1000000 || cal !== 1'b0 || eq !== 1'b0 || done !== 1'b0
            || valid !== 1'b0) begin
            fail($sformatf("%s: in reset trim %b cal %b eq %b done %b valid %b", label, trim, cal,
                           eq, done, valid));
        end
        check_power_up(label);
    endtask

    // Compare the second SAR once its ready is known
    task automatic check_power_up(input string label);
        if (!ready_known) return;
        checks++;
        if ({power_up_valid, power_up_done, power_up_eq, power_up_cal, power_up_trim}
            !== {valid, done, eq, cal, trim}) begin
            fail($sformatf("%s: second SAR trim %b cal %b eq %b done %b valid %b, first %b %b %b %b %b",
                           label, power_up_trim, power_up_cal, power_up_eq, power_up_done,
                           power_up_valid, trim, cal, eq, done, valid));
        end
    endtask

    // Check the reset state through the next rising edges of clk
    task automatic hold_reset(input int edges, input string label);
        repeat (edges) begin
            @(posedge clk);
            #(Period / 4) check_reset_state(label);
            #(Period / 2) check_reset_state(label);
        end
    endtask

    // Raise ready and wait until the core counts as up
    // The sequence stays in reset through the synchroniser, and its cycle 0
    // starts at the second edge.
    task automatic raise_ready(input string label);
        ready = 1'b1;
        hold_reset(wake_edges, {label, ", waiting for the core"});
        ready_runs++;
    endtask

    // Hold rst_n low for width ns
    task automatic reset_pulse(input int width, input string label);
        rst_n = 1'b0;
        #1 check_reset_state(label);
        #(width - 1);
        check_reset_state(label);
    endtask

    // Hold rst_n low, then wait for the release phase after a rising edge
    task automatic reset_until(input int width, input int release_phase, input string label);
        reset_pulse(width, label);
        @(posedge clk);
        #(release_phase);
    endtask

    // Release rst_n and check every cycle up to stop_cycle
    // A stop_cycle above LastCycle runs the whole sequence and checks the
    // equalize pulses and the quiet time after done as well.
    task automatic calibrate(input int offset, input int stop_cycle, input int stop_phase,
                             input string label);
        logic [6:0] final_code;
        int         events_at_done;
        bit         running;
        final_code = nearest_code(offset);
        offset_uv  = offset;
        eq_rises   = 0;
        running    = 1'b1;
        runs++;
        rst_n = 1'b1;
        edge_number = 0;
        #1 check_cycle(0, final_code, clk, label);
        @(posedge clk);
        for (int n = 1; n <= LastCycle && running; n++) begin
            if (n == stop_cycle) begin
                #(stop_phase);
                running = 1'b0;
            end else begin
                #(Period / 4) check_cycle(n, final_code, 1'b1, label);
                if (n == DoneCycle) events_at_done = output_events;
                #(Period / 2) check_cycle(n, final_code, 1'b0, label);
                @(posedge clk);
            end
        end
        if (running) begin
            #1;
            checks++;
            if (eq_rises != 7) fail($sformatf("%s: %0d equalize pulses, expected 7", label, eq_rises));
            checks++;
            if (output_events != events_at_done) begin
                fail($sformatf("%s: %0d output events after done", label,
                               output_events - events_at_done));
            end
        end
    endtask

    // Calibrate, break it off with a rst_n pulse and check the restart
    task automatic interrupt(input int offset, input int cycle, input int phase, input int width,
                             input int restart_offset, input string label);
        $display("case %s: rst_n low in cycle %0d at %0d ns for %0d ns", label, cycle, phase, width);
        reset_until(1500, 500, {label, " first reset"});
        calibrate(offset, cycle, phase, {label, " before pulse"});
        reset_pulse(width, {label, " pulse"});
        calibrate(restart_offset, LastCycle + 1, 0, {label, " after pulse"});
    endtask

    // Release rst_n while ready is low, then raise ready
    task automatic late_ready(input int offset, input int low_cycles, input int phase,
                              input string label);
        $display("case %s: ready high %0d ns after edge %0d from rst_n release", label, phase,
                 low_cycles + 1);
        rst_n = 1'b0;
        #1 ready = 1'b0;
        reset_until(1500, 500, {label, " reset"});
        rst_n = 1'b1;
        release_time = $time;
        #1 check_reset_state({label, ", released"});
        hold_reset(low_cycles, {label, ", ready low"});
        @(posedge clk);
        #(phase) check_reset_state({label, ", ready low"});
        raise_ready(label);
        calibrate(offset, LastCycle + 1, 0, label);
    endtask

    // Release rst_n before ready and check done within CalLimit of the release
    // ready rises (low_cycles + 1) us - 500 ns + phase after the release.
    task automatic release_before_ready(input int offset, input int low_cycles, input int phase,
                                        input string label);
        late_ready(offset, low_cycles, phase, label);
        checks++;
        if (done_time <= release_time || done_time - release_time > CalLimit) begin
            fail($sformatf("%s: done %0t after the release, limit %0d ns", label,
                           done_time - release_time, CalLimit));
        end else begin
            $display("case %s: done %0t after the release", label, done_time - release_time);
        end
    endtask

    // Raise ready under rst_n and release rst_n in the synchroniser
    // The sequence must still wait for both flops.
    task automatic release_while_settling(input int offset, input int release_edge,
                                          input string label);
        $display("case %s: rst_n released at edge %0d of %0d after ready", label, release_edge,
                 wake_edges);
        rst_n = 1'b0;
        #1 ready = 1'b0;
        reset_until(1500, 300, {label, " reset"});
        ready = 1'b1;
        for (int edge_count = 1; edge_count <= wake_edges; edge_count++) begin
            @(posedge clk);
            #(Period / 4) check_reset_state({label, ", waiting for the core"});
            if (edge_count == release_edge) rst_n = 1'b1;
            #(Period / 2) check_reset_state({label, ", waiting for the core"});
        end
        ready_runs++;
        calibrate(offset, LastCycle + 1, 0, label);
    endtask

    // Calibrate, drop ready in a given cycle and phase, then raise it again
    // The drop clears eq at once and returns the rest to reset at the next
    // rising edge. low_cycles of 0 raise ready again dip ns later, before
    // that edge.
    task automatic ready_drop(input int offset, input int cycle, input int phase,
                              input int low_cycles, input int dip, input int restart_offset,
                              input string label);
        logic [6:0] final_code;
        $display("case %s: ready low in cycle %0d at %0d ns for %0d cycles", label, cycle, phase,
                 low_cycles);
        final_code = nearest_code(offset);
        reset_until(1500, 500, {label, " first reset"});
        calibrate(offset, cycle, phase, {label, " before the drop"});
        ready = 1'b0;
        #1 check_cycle(cycle, final_code, 1'b0, {label, " ready just low"});
        if (low_cycles == 0) begin
            #(dip - 1) ready = 1'b1;
            #1 check_cycle(cycle, final_code, 1'b0, {label, " ready high again"});
        end else begin
            hold_reset(low_cycles, {label, ", ready low"});
            @(posedge clk);
            #(dip) check_reset_state({label, ", ready low"});
            ready = 1'b1;
        end
        hold_reset(wake_edges, {label, ", waiting for the core"});
        ready_runs++;
        calibrate(restart_offset, LastCycle + 1, 0, {label, " after the drop"});
    endtask

    // Read the offsets from the case file
    task automatic run_case_file(input string path);
        int file;
        int value;
        int status;
        int count;
        string line;
        count = 0;
        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("cannot open case file %s", path));
            status = 0;
        end else begin
            status = $fgets(line, file);
        end
        while (status > 0) begin
            if (line.len() > 0 && line.substr(0, 0) != "#" && line.substr(0, 0) != "\n") begin
                if ($sscanf(line, "%d", value) == 1) begin
                    reset_until(1500, 500, "case file");
                    calibrate(value, LastCycle + 1, 0, $sformatf("offset %0d uV", value));
                    count++;
                end else begin
                    fail($sformatf("unreadable case line: %s", line));
                end
            end
            status = $fgets(line, file);
        end
        if (file != 0) $fclose(file);
        $display("case file: %0d offsets, %0d failures so far", count, failures);
        if (count == 0) fail("case file holds no offsets");
    endtask

    // Check the held code and valid up to two edges past rise_edge
    // Edges are counted from the release of rst_n. valid must be high from
    // rise_edge on and low before it, while the code and done stay.
    task automatic hold_valid(input int rise_edge, input logic [6:0] code, input string label);
        while (edge_number < rise_edge + 2) begin
            @(posedge clk);
            #(Period / 4);
            checks++;
            if (valid !== (edge_number >= rise_edge) || trim !== code || done !== 1'b1
                || cal !== 1'b0 || eq !== 1'b0) begin
                fail($sformatf("%s edge %0d: valid %b trim %b done %b cal %b eq %b, expected valid %b trim %b",
                               label, edge_number, valid, trim, done, cal, eq,
                               edge_number >= rise_edge, code));
            end
            check_power_up(label);
        end
    endtask

    // Calibrate and check that valid rises only after the hold count
    task automatic calibrate_to_valid(input int offset, input string label);
        reset_until(1500, 500, {label, " reset"});
        calibrate(offset, LastCycle + 1, 0, label);
        hold_valid(valid_edge, nearest_code(offset), {label, ", hold after done"});
    endtask

    // Drop regulated after valid, then raise it again after low ns
    // valid must fall within a nanosecond and come back after the hold count,
    // with the code kept.
    task automatic regulation_loss(input int offset, input int phase, input int low,
                                   input string label);
        logic [6:0] code;
        $display("case %s: regulated low at %0d ns after an edge for %0d ns", label, phase, low);
        code = nearest_code(offset);
        calibrate_to_valid(offset, label);
        @(posedge clk);
        #(phase) regulated = 1'b0;
        #1;
        checks++;
        if (valid !== 1'b0) fail($sformatf("%s: valid %b 1 ns after regulated fell", label, valid));
        #(low - 1) regulated = 1'b1;
        checks++;
        if (valid !== 1'b0 || trim !== code || done !== 1'b1) begin
            fail($sformatf("%s: as regulated rises valid %b trim %b done %b", label, valid, trim,
                           done));
        end
        hold_valid(edge_number + hold_edges, code, {label, ", after regulated rose"});
    endtask

    // Drop regulated during a calibration
    // The search must run as if nothing happened. valid rises at the usual
    // edge after done, or hold_edges after regulated returns if that is later.
    task automatic regulation_loss_in_calibration(input int offset, input int cycle,
                                                  input int phase, input int low,
                                                  input string label);
        int rise_edge;
        int return_edge;
        $display("case %s: regulated low in cycle %0d at %0d ns for %0d ns", label, cycle, phase,
                 low);
        reset_until(1500, 500, {label, " reset"});
        fork
            calibrate(offset, LastCycle + 1, 0, label);
            begin
                repeat (cycle) @(posedge clk);
                #(phase) regulated = 1'b0;
                #(low) regulated = 1'b1;
            end
        join
        // first edge after regulated rose, counted from release
        return_edge = cycle + (phase + low) / Period + 1;
        rise_edge = valid_edge;
        if (return_edge + hold_edges - 1 > rise_edge) rise_edge = return_edge + hold_edges - 1;
        hold_valid(rise_edge, nearest_code(offset), {label, ", hold after done"});
    endtask

    // Drop ready or pulse rst_n after valid
    task automatic valid_cleared(input int offset, input bit by_ready, input string label);
        $display("case %s", label);
        calibrate_to_valid(offset, label);
        @(posedge clk);
        #300;
        if (by_ready) ready = 1'b0;
        else rst_n = 1'b0;
        #1;
        checks++;
        if (valid !== 1'b0) fail($sformatf("%s: valid %b 1 ns after the drop", label, valid));
        if (by_ready) begin
            hold_reset(2, {label, ", ready low"});
            @(posedge clk);
            #200 ready = 1'b1;
            hold_reset(wake_edges, {label, ", waiting for the core"});
            ready_runs++;
            calibrate(-offset, LastCycle + 1, 0, {label, " after the drop"});
        end else begin
            #(199) check_reset_state({label, ", in reset"});
            calibrate(-offset, LastCycle + 1, 0, {label, " after the reset"});
        end
        hold_valid(valid_edge, nearest_code(-offset), {label, ", hold after done"});
    endtask

    int failures_before;

    initial begin
        string case_path;

        $timeformat(-9, 0, " ns", 0);

        wake_edges = SyncCycles;
        // valid rises at this edge after release with regulated high all along,
        // and hold_edges after regulated rises once done is high
        valid_edge = DoneCycle + dut.HoldCycles + 1;
        hold_edges = SyncCycles + dut.HoldCycles + 1;

        // Reset from the unknown power-up state
        // rst_n is asserted while clk is high, after an edge has clocked the
        // unknown state, so that a flop without an asynchronous reset still
        // shows x on the outputs. ready is low from time 0 without an edge at
        // the first SAR and unknown at the second until rst_n is low, so
        // the outputs must be known through rst_n alone.
        $display("case reset: outputs from power-up through one calibration, ready low or x");
        #600;
        rst_n = 1'b0;
        #1;
        reset_unknowns += unknown_outputs();
        #200;
        reset_unknowns += unknown_outputs();
        ready_known = 1'b1;
        #1;
        reset_unknowns += unknown_outputs();
        #2000;
        reset_unknowns += unknown_outputs();
        @(posedge clk);
        #500;
        failures_before = failures;
        fork
            begin
                rst_n = 1'b1;
                hold_reset(3, "reset test, ready low");
                @(posedge clk);
                #300;
                raise_ready("reset test");
                calibrate(-3170, LastCycle + 1, 0, "reset test");
            end
            begin
                repeat (4 * (LastCycle + 5 + wake_edges)) begin
                    #(Period / 4) reset_unknowns += unknown_outputs();
                end
            end
        join
        $display("case reset: %0d unknown output bits, %0d failures", reset_unknowns,
                 failures - failures_before);

        // Run the listed offsets
        if (!$value$plusargs("cases=%s", case_path)) begin
            fail("no +cases= file given");
        end else begin
            $display("case file: %s", case_path);
            run_case_file(case_path);
        end

        // Sweep past both ends of the range
        failures_before = failures;
        for (int offset = -6600; offset <= 6600; offset += 25) begin
            reset_until(1000 + 100 * ((offset / 25) & 7), 200 + 100 * ((offset / 25) & 7),
                        "sweep");
            calibrate(offset, LastCycle + 1, 0, $sformatf("sweep %0d uV", offset));
        end
        $display("case sweep: -6600 to 6600 uV in 25 uV steps, %0d failures",
                 failures - failures_before);

        // Break off calibrations with rst_n pulses
        failures_before = failures;
        interrupt(1234, 6, 600, 200, -3170, "mid-search, clk low");
        interrupt(-20, 5, 800, 500, 30, "across a rising edge");
        interrupt(6300, 4, 100, 150, -6300, "while equalizing");
        interrupt(-6400, 2, 300, 300, 6400, "during settle");
        interrupt(2000, 10, 400, 100, -2000, "during close");
        interrupt(50, DoneCycle - 1, 900, 50, -50, "one cycle before done");
        interrupt(3333, LastCycle, 200, 400, -4444, "after done");
        interrupt(0, 9, 999, 2, 100, "short pulse before the last decision");
        $display("case interrupt: %0d failures", failures - failures_before);

        // Raise ready only after rst_n
        failures_before = failures;
        late_ready(-3170, 0, 100, "ready one cycle late");
        late_ready(6300, 20, 499, "ready before a falling edge");
        late_ready(-6300, 3, 501, "ready after a falling edge");
        late_ready(1234, 1, 999, "ready just before an edge");
        late_ready(-20, 7, 1, "ready just after an edge");
        release_while_settling(30, 1, "rst_n released at the first edge after ready");
        release_while_settling(-1234, wake_edges - 1, "rst_n released an edge before ready is through");
        release_while_settling(4321, wake_edges, "rst_n released as ready comes through");
        $display("case late ready: %0d failures", failures - failures_before);

        // Release rst_n at the end of the supply ramp, before ready
        failures_before = failures;
        release_before_ready(-3170, 1, 590, "ready 2.09 us after the release");
        release_before_ready(1234, 5, 900, "ready 6.4 us after the release");
        $display("case release before ready: %0d failures", failures - failures_before);

        // Drop ready during a calibration and after done
        failures_before = failures;
        ready_drop(1234, 2, 600, 3, 200, -3170, "ready low during settle");
        ready_drop(-20, 5, 200, 1, 700, 30, "ready low mid-search, clk high");
        ready_drop(6300, 6, 700, 4, 100, -6300, "ready low mid-search, clk low");
        ready_drop(0, 9, 990, 2, 999, 100, "ready low before the last decision");
        ready_drop(2000, 3, 300, 0, 2, -2000, "ready dip of 2 ns while equalizing");
        ready_drop(-4000, 8, 800, 0, 150, 4000, "ready dip of 150 ns, clk low");
        ready_drop(2000, 10, 400, 2, 300, -2000, "ready low during close");
        ready_drop(3333, DoneCycle, 100, 5, 600, -4444, "ready low as done rises");
        ready_drop(-3333, LastCycle, 200, 30, 800, 4444, "ready low after done");
        ready_drop(50, LastCycle, 900, 0, 50, -50, "ready dip after done");
        $display("case ready drop: %0d failures", failures - failures_before);

        // Lose regulation after valid and during calibrations
        failures_before = failures;
        calibrate_to_valid(1234, "valid after done");
        regulation_loss(-3170, 300, 2500, "regulation lost for 2.5 us");
        regulation_loss(6300, 700, 2, "regulated glitch of 2 ns");
        regulation_loss(-20, 100, 30000, "regulation lost for 30 us");
        regulation_loss_in_calibration(2000, 5, 300, 2000, "regulated low mid-search");
        regulation_loss_in_calibration(-4000, 2, 600, 400, "regulated low during settle");
        regulation_loss_in_calibration(50, 8, 200, 12000, "regulated low from the search past done");
        valid_cleared(3333, 1'b1, "ready low after valid");
        valid_cleared(-1234, 1'b0, "rst_n low after valid");
        $display("case valid: %0d failures", failures - failures_before);

        $display("summary runs=%0d ready_runs=%0d checks=%0d failures=%0d reset_unknowns=%0d",
                 runs, ready_runs, checks, failures, reset_unknowns);
        $finish;
    end

    // Stop a run that never ends
    initial begin
        #(Period * 60000);
        $display("FAIL watchdog: the bench did not finish within 60000 cycles");
        $fatal(1, "watchdog");
    end

endmodule
