// Self-checking testbench of the wake-up sequencer against a cycle model
`timescale 1ns/1ps
`default_nettype none

module ciera_seq_tb;

    localparam real Period = 5.0;
    localparam real Window = 0.1;
    localparam int CycleLimit = 4000;
    localparam int Candidates = 2;
    localparam int MaxCases = 64;
    localparam int ReportsPerCase = 3;

    logic clk = 1'b0;
    logic pd;
    logic [1:0] cores = 2'b00;
    wire biasen, pre, ben, ready;
    wire [3:0] cen, re;

    ciera_seq dut (
        .clk(clk), .pd(pd), .cores(cores),
        .biasen(biasen), .pre(pre), .cen(cen), .re(re), .ben(ben), .ready(ready)
    );

    // Clock on a fixed grid
    // CLK only moves at multiples of half a period, so a stopped clock restarts without a runt.
    bit clock_on = 1'b1;
    logic clock_held = 1'b0;

    initial forever begin
        #(Period / 2) clk = clock_on ? 1'b0 : clock_held;
        #(Period / 2) clk = clock_on ? 1'b1 : clock_held;
    end

    // Cycle model
    // Inputs that move within Window of a rising edge may be taken at that edge or the next, so the
    // model then forks into two candidates and keeps whichever the outputs agree with.
    bit alive [0:Candidates-1];
    bit powered [0:Candidates-1];
    int edges [0:Candidates-1];
    int start [0:Candidates-1];
    int applied [0:Candidates-1];
    int taken_last [0:Candidates-1];
    int taken_before [0:Candidates-1];
    bit fork_missed = 1'b0;

    function automatic int mode_of(input logic [1:0] code);
        case (code)
            2'b00: return 1;
            2'b01: return 2;
            2'b10, 2'b11: return 4;
            default: return 0;
        endcase
    endfunction

    function automatic logic [3:0] cores_running(input int mode);
        case (mode)
            1: return 4'b0001;
            2: return 4'b0011;
            4: return 4'b1111;
            default: return 4'b0000;
        endcase
    endfunction

    // RE0..RE3 are links 0-1, 1-2, 2-3 and 3-0 (G01..G30 in ciera_top), and a link runs when both
    // of its cores run: RE0 alone for two cores, all four for four.
    function automatic logic [3:0] links_running(input logic [3:0] running);
        logic [3:0] links;
        for (int i = 0; i < 4; i++) links[i] = running[i] & running[(i + 1) % 4];
        return links;
    endfunction

    // Outputs after the last edge: {BIASEN, PRE, CEN, RE, BEN, READY}
    function automatic logic [11:0] expected(input int c);
        int since;
        logic [3:0] running;
        if (!powered[c] || edges[c] < 2) return 12'b0;
        since = edges[c] - start[c];
        running = cores_running(applied[c]);
        return {1'b1, since < 3, running, links_running(running), 1'b1, since >= 8};
    endfunction

    task automatic model_sleep;
        alive[0] = 1'b1;
        fork_missed = 1'b0;
        powered[0] = 1'b0;
        edges[0] = 0;
        start[0] = 0;
        applied[0] = 0;
        taken_last[0] = 0;
        taken_before[0] = 0;
        for (int c = 1; c < Candidates; c++) alive[c] = 1'b0;
    endtask

    task automatic model_copy(input int from, input int to);
        alive[to] = alive[from];
        powered[to] = powered[from];
        edges[to] = edges[from];
        start[to] = start[from];
        applied[to] = applied[from];
        taken_last[to] = taken_last[from];
        taken_before[to] = taken_before[from];
    endtask

    // A fork that never resolved means the outputs matched neither candidate, which is already
    // counted, so we carry on with the first candidate alone.
    task automatic model_fork;
        if (alive[1] && !fork_missed) $fatal(1, "model: a second fork before the first one resolved");
        fork_missed = 1'b0;
        model_copy(0, 1);
    endtask

    // Rising CLK edge: BIASEN, BEN and PRE at the second edge after release, the enables at the
    // third, PRE low at the fifth, READY at the tenth. A new registered count restarts at the
    // second edge, with the enables applied at the next.
    task automatic model_edge(input int c, input int mode_now);
        int registered;
        registered = taken_before[c];
        taken_before[c] = taken_last[c];
        taken_last[c] = mode_now;
        edges[c] += 1;
        if (edges[c] == 2) begin
            start[c] = 2;
        end else if (edges[c] > 2) begin
            if (edges[c] == start[c] + 1) applied[c] = registered;
            else if (registered != applied[c]) start[c] = edges[c];
        end
    endtask

    always @(posedge pd) model_sleep;

    always @(negedge pd) begin
        for (int c = 0; c < Candidates; c++) begin
            powered[c] = 1'b1;
            edges[c] = 0;
        end
    end

    // Scoreboard
    int checks = 0;
    int failures = 0;
    int case_count = 0;
    string case_name [0:MaxCases-1];
    int case_checks [0:MaxCases-1];
    int case_failures [0:MaxCases-1];

    function automatic string outputs_text(input logic [11:0] value);
        return $sformatf("BIASEN %b PRE %b CEN %b RE %b BEN %b READY %b",
                         value[11], value[10], value[9:6], value[5:2], value[1], value[0]);
    endfunction

    task automatic begin_case(input string name);
        case_name[case_count] = name;
        case_checks[case_count] = 0;
        case_failures[case_count] = 0;
        case_count += 1;
    endtask

    task automatic record(input bit good, input logic [11:0] seen, input logic [11:0] want);
        int index;
        index = case_count - 1;
        checks += 1;
        case_checks[index] += 1;
        if (!good) begin
            failures += 1;
            case_failures[index] += 1;
            if (case_failures[index] <= ReportsPerCase)
                $display("mismatch at %0.2f ns in %s: got %s, expected %s", $realtime,
                         case_name[index], outputs_text(seen), outputs_text(want));
        end
    endtask

    task automatic compare;
        logic [11:0] seen, want;
        bit matched;
        seen = {biasen, pre, cen, re, ben, ready};
        matched = 1'b0;
        for (int c = 0; c < Candidates; c++)
            if (alive[c] && expected(c) === seen) matched = 1'b1;
        want = expected(0);
        if (matched) begin
            for (int c = 0; c < Candidates; c++)
                if (alive[c] && expected(c) !== seen) alive[c] = 1'b0;
            if (!alive[0]) begin
                model_copy(1, 0);
                alive[1] = 1'b0;
            end
        end else if (alive[1]) begin
            fork_missed = 1'b1;
        end
        record(matched, seen, want);
    endtask

    // Power-down values, checked as soon as PD rises
    always @(posedge pd) begin
        #0.01;
        if (pd === 1'b1 && case_count > 0) record({biasen, pre, cen, re, ben, ready} === 12'b0,
                                                  {biasen, pre, cen, re, ben, ready}, 12'b0);
    end

    // Sampling either side of every grid edge
    logic [1:0] cores_before;
    logic pd_before, clk_before;

    // CLK stopped at a level in power-down, restarted before or after PD is released
    task automatic stopped_clock(input logic level, input bit after_release);
        begin_case($sformatf("CLK stopped %s in power-down, restarted %s release",
                             level ? "high" : "low", after_release ? "after" : "before"));
        edges_then(1, 1.0);
        pd = 1'b1;
        clock_held = level;
        clock_on = 1'b0;
        #50;
        if (after_release) begin
            pd = 1'b0;
            #30;
            clock_on = 1'b1;
        end else begin
            clock_on = 1'b1;
            edges_then(2, 3.5);
            pd = 1'b0;
        end
        edges_then(13, 1.7);
    endtask

    initial begin
        #(Period - Window);
        forever begin
            if (case_count > 0) compare;
            cores_before = cores;
            pd_before = pd;
            clk_before = clk;
            #(2 * Window);
            if (clk_before === 1'b0 && clk === 1'b1 && pd === 1'b0) begin
                if (pd_before !== 1'b0) begin
                    model_fork;
                    model_edge(0, mode_of(cores));
                end else if (mode_of(cores_before) != mode_of(cores)) begin
                    model_fork;
                    model_edge(0, mode_of(cores));
                    model_edge(1, mode_of(cores_before));
                end else begin
                    for (int c = 0; c < Candidates; c++)
                        if (alive[c]) model_edge(c, mode_of(cores));
                end
            end
            #(Period - 2 * Window);
        end
    end

    initial begin
        #(CycleLimit * Period);
        $fatal(1, "cycle limit of %0d reached before the stimulus ended", CycleLimit);
    end

    // Stimulus helpers
    task automatic edges_then(input int count, input real offset);
        repeat (count) @(posedge clk);
        #(offset);
    endtask

    // Power down for a few cycles and wake with the given count, PD released with CLK low
    task automatic cycle_power(input logic [1:0] code, input int settle);
        edges_then(1, 1.0);
        pd = 1'b1;
        cores = code;
        edges_then(2, 3.5);
        pd = 1'b0;
        edges_then(settle, 1.7);
    endtask

    task automatic change_cores(input logic [1:0] code, input int settle);
        edges_then(1, 1.7);
        cores = code;
        edges_then(settle, 1.7);
    endtask

    initial begin
        pd = 1'b1;

        // Wake-up per core count
        begin_case("wake with one core");
        edges_then(2, 3.5);
        pd = 1'b0;
        edges_then(13, 1.7);

        begin_case("wake with two cores");
        cycle_power(2'b01, 13);
        begin_case("wake with four cores");
        cycle_power(2'b10, 13);
        begin_case("wake with CORES 11");
        cycle_power(2'b11, 13);

        // Core count changes while awake
        begin_case("one core to two while awake");
        cycle_power(2'b00, 12);
        change_cores(2'b01, 12);
        begin_case("two cores to four while awake");
        change_cores(2'b10, 12);
        begin_case("four cores to one while awake");
        change_cores(2'b00, 12);
        begin_case("one core to four while awake");
        change_cores(2'b10, 12);
        begin_case("four cores to two while awake");
        change_cores(2'b01, 12);
        begin_case("two cores to one while awake");
        change_cores(2'b00, 12);
        begin_case("CORES 10 to 11, no restart");
        change_cores(2'b10, 12);
        change_cores(2'b11, 12);

        // Core count changes during a count
        begin_case("one core to four during precharge");
        cycle_power(2'b00, 2);
        change_cores(2'b10, 14);
        begin_case("four cores to two before READY");
        cycle_power(2'b10, 6);
        change_cores(2'b01, 14);
        begin_case("second change during a restart");
        change_cores(2'b00, 3);
        change_cores(2'b10, 14);
        begin_case("change between the first two edges");
        edges_then(1, 1.0);
        pd = 1'b1;
        cores = 2'b01;
        edges_then(2, 3.5);
        pd = 1'b0;
        edges_then(1, 1.7);
        cores = 2'b10;
        edges_then(16, 1.7);
        begin_case("change in power-down");
        edges_then(1, 1.0);
        pd = 1'b1;
        edges_then(1, 1.7);
        cores = 2'b00;
        edges_then(1, 1.7);
        cores = 2'b01;
        edges_then(1, 3.5);
        pd = 1'b0;
        edges_then(13, 1.7);
        begin_case("CORES pulse across one edge");
        edges_then(1, 3.0);
        cores = 2'b10;
        edges_then(1, 1.0);
        cores = 2'b01;
        edges_then(14, 1.7);

        // Core count changes on a CLK edge, taken at that edge or the next
        begin_case("one core to four on an edge, taken early");
        cycle_power(2'b00, 12);
        @(posedge clk) cores = 2'b10;
        edges_then(14, 1.7);
        begin_case("four cores to two on an edge, taken late");
        @(posedge clk) cores <= 2'b01;
        edges_then(14, 1.7);

        // PD at every step of the wake-up
        for (int step = 0; step <= 10; step++) begin
            begin_case($sformatf("PD asserted after edge %0d", step));
            edges_then(1, 1.0);
            pd = 1'b1;
            cores = 2'b10;
            edges_then(2, 3.5);
            pd = 1'b0;
            if (step > 0) edges_then(step, 1.2);
            else #0.5;
            pd = 1'b1;
            edges_then(2, 3.5);
            pd = 1'b0;
            edges_then(13, 1.7);
        end

        begin_case("PD asserted during a restart");
        change_cores(2'b00, 4);
        pd = 1'b1;
        edges_then(2, 3.5);
        pd = 1'b0;
        edges_then(13, 1.7);

        // PD pulses shorter than a period
        begin_case("1 ns PD pulse with CLK low");
        edges_then(1, 3.0);
        pd = 1'b1;
        #1.0 pd = 1'b0;
        edges_then(13, 1.7);
        begin_case("4.8 ns PD pulse across an edge, released with CLK low");
        edges_then(1, 3.0);
        pd = 1'b1;
        #4.8 pd = 1'b0;
        edges_then(13, 1.7);
        begin_case("0.2 ns PD pulse with CLK low");
        edges_then(1, 3.4);
        pd = 1'b1;
        #0.2 pd = 1'b0;
        edges_then(13, 1.7);
        begin_case("1 ns PD pulse with CLK high");
        edges_then(1, 0.8);
        pd = 1'b1;
        #1.0 pd = 1'b0;
        edges_then(13, 1.7);
        begin_case("2 ns PD pulse across an edge, released with CLK high");
        edges_then(1, 3.5);
        pd = 1'b1;
        #2.0 pd = 1'b0;
        edges_then(13, 1.7);

        // PD released on or near a CLK edge
        begin_case("PD released with CLK high");
        edges_then(1, 1.0);
        pd = 1'b1;
        edges_then(2, 1.2);
        pd = 1'b0;
        edges_then(13, 1.7);
        begin_case("PD released on an edge");
        edges_then(1, 1.0);
        pd = 1'b1;
        @(posedge clk);
        @(posedge clk) pd = 1'b0;
        edges_then(13, 1.7);

        // CLK stopped in power-down
        stopped_clock(1'b0, 1'b0);
        stopped_clock(1'b0, 1'b1);
        stopped_clock(1'b1, 1'b0);
        stopped_clock(1'b1, 1'b1);

        edges_then(1, 1.7);
        for (int i = 0; i < case_count; i++)
            if (case_failures[i] > 0)
                $display("failed case: %s, %0d of %0d checks", case_name[i], case_failures[i],
                         case_checks[i]);
        $display("cases = %0d", case_count);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
