// Reset test of the wake-up sequencer: no output may be unknown once PD has been asserted
`timescale 1ns/1ps
`default_nettype none

module ciera_seq_reset_tb;

    localparam real Period = 5.0;
    localparam real SampleStep = 0.1;
    localparam real RunTime = 320.0;
    localparam int Clocks = 3;
    localparam int ReportsPerClock = 3;

    logic pd;
    logic [1:0] cores;
    logic clk_running = 1'b0;
    wire clk_low = 1'b0;
    wire clk_high = 1'b1;
    wire [11:0] outputs [0:Clocks-1];
    string clock_name [0:Clocks-1] = '{"CLK running", "CLK held low", "CLK held high"};

    ciera_seq running (
        .clk(clk_running), .pd(pd), .cores(cores),
        .biasen(outputs[0][11]), .pre(outputs[0][10]), .cen(outputs[0][9:6]),
        .re(outputs[0][5:2]), .ben(outputs[0][1]), .ready(outputs[0][0])
    );

    ciera_seq held_low (
        .clk(clk_low), .pd(pd), .cores(cores),
        .biasen(outputs[1][11]), .pre(outputs[1][10]), .cen(outputs[1][9:6]),
        .re(outputs[1][5:2]), .ben(outputs[1][1]), .ready(outputs[1][0])
    );

    ciera_seq held_high (
        .clk(clk_high), .pd(pd), .cores(cores),
        .biasen(outputs[2][11]), .pre(outputs[2][10]), .cen(outputs[2][9:6]),
        .re(outputs[2][5:2]), .ben(outputs[2][1]), .ready(outputs[2][0])
    );

    always #(Period / 2) clk_running = ~clk_running;

    // PD from time 0, released and asserted again, CORES unknown while powered down
    initial begin
        pd = 1'b1;
        cores = 2'b10;
        #10 cores = 2'bxx;
        #10 cores = 2'b01;
        #6 pd = 1'b0;
        #78 pd = 1'b1;
        #6 cores = 2'bxx;
        #10 cores = 2'b00;
        #11 pd = 1'b0;
        #70 pd = 1'b1;
        #2 pd = 1'b0;
        #57 pd = 1'b1;
        #6 cores = 2'bxz;
        #20 cores = 2'b11;
        #9 pd = 1'b0;
    end

    // Dense sampling of every output pin
    int samples = 0;
    int unknowns = 0;
    int clock_unknowns [0:Clocks-1] = '{0, 0, 0};
    logic [11:0] seen;

    initial begin
        #0.001;
        while ($realtime < RunTime) begin
            for (int i = 0; i < Clocks; i++) begin
                seen = outputs[i];
                for (int bit_index = 0; bit_index < 12; bit_index++) begin
                    samples += 1;
                    if (seen[bit_index] !== 1'b0 && seen[bit_index] !== 1'b1) begin
                        unknowns += 1;
                        clock_unknowns[i] += 1;
                        if (clock_unknowns[i] <= ReportsPerClock)
                            $display("unknown output at %0.3f ns with %s: bit %0d of %b", $realtime,
                                     clock_name[i], bit_index, seen);
                    end
                end
            end
            #(SampleStep);
        end
        for (int i = 0; i < Clocks; i++)
            if (clock_unknowns[i] > 0)
                $display("unknown samples with %s: %0d", clock_name[i], clock_unknowns[i]);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(2 * RunTime);
        $fatal(1, "time limit of %0.1f ns reached", 2 * RunTime);
    end

endmodule

`default_nettype wire
