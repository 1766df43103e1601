// Wake-up sequencer of the CIERA oscillator macro.
//
// PD clears every register and holds the clock high at a single kit gate, so nothing toggles in power-down.
// After PD falls a two-flop synchroniser releases the reset: BIASEN, BEN and PRE rise at the second clock
// edge, the core and link enables at the third, PRE falls at the fifth and READY rises at the tenth.
// A change of the registered core count while awake drops READY, raises PRE and runs the same count
// again from the edge that applies the new enables, so newly enabled tails are always precharged.

`default_nettype none

module ciera_seq (
    input  wire       clk,
    input  wire       pd,
    input  wire [1:0] cores,
    output wire       biasen,
    output wire       pre,
    output wire [3:0] cen,
    output wire [3:0] re,
    output wire       ben,
    output wire       ready
);

    localparam int unsigned PrechargeEndStep = 3;
    localparam int unsigned ReadyStep = 8;

    logic clk_gated;
    logic sync_first, awake;
    logic [1:0] cores_first, cores_sync;
    logic [3:0] step;
    logic pre_held, ready_held;
    logic run_core0, run_two, run_four;
    logic pre_raw;

    // Clock gate
    // This gate must be the only cell on CLK. A latch or a port buffer here would toggle in power-down.
    // It holds the gated clock high in power-down, so that releasing PD while CLK is high makes no
    // rising edge. An AND gate there started the count one edge early.
    (* keep *)
    sky130_fd_sc_hd__or2_1 clock_gate (.A(pd), .B(clk), .X(clk_gated));

    // Reset synchroniser
    always_ff @(posedge clk_gated or posedge pd) begin
        if (pd) begin
            sync_first <= 1'b0;
            awake <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            awake <= sync_first;
        end
    end

    // Core count synchroniser
    always_ff @(posedge clk_gated or posedge pd) begin
        if (pd) begin
            cores_first <= 2'b00;
            cores_sync <= 2'b00;
        end else begin
            cores_first <= cores;
            cores_sync <= cores_first;
        end
    end

    // Requested and applied modes
    logic want_two, want_four, mode_changed;
    assign want_two = |cores_sync;
    assign want_four = cores_sync[1];
    assign mode_changed = (want_two != run_two) || (want_four != run_four);

    // Step counter and enables
    // PRE is held by a set flop and gated by the synchroniser below, so that it rises with BIASEN.
    // PD clears the counter directly too. Asserting PD while CLK is low raises the gated clock,
    // and the counter must not take that edge before the synchroniser's reset reaches it.
    logic count_clear;
    assign count_clear = pd || !awake;

    always_ff @(posedge clk_gated or posedge count_clear) begin
        if (count_clear) begin
            step <= '0;
            pre_held <= 1'b1;
            ready_held <= 1'b0;
            run_core0 <= 1'b0;
            run_two <= 1'b0;
            run_four <= 1'b0;
        end else if (step != 0 && mode_changed) begin
            step <= '0;
            pre_held <= 1'b1;
            ready_held <= 1'b0;
        end else begin
            if (step == 0) begin
                run_core0 <= 1'b1;
                run_two <= want_two;
                run_four <= want_four;
            end
            if (step != ReadyStep) begin
                step <= step + 4'd1;
            end
            pre_held <= (step + 4'd1) < PrechargeEndStep;
            ready_held <= (step + 4'd1) >= ReadyStep;
        end
    end

    (* keep *)
    sky130_fd_sc_hd__and2_1 pre_gate (.A(awake), .B(pre_held), .X(pre_raw));

    // Output drivers
    logic [11:0] drive_in, drive_out;
    assign drive_in = {
        awake, pre_raw,
        run_four, run_four, run_two, run_core0,
        run_four, run_four, run_four, run_two,
        awake, ready_held
    };
    assign {biasen, pre, cen, re, ben, ready} = drive_out;

    for (genvar i = 0; i < 12; i++) begin : g_driver
        (* keep *)
        sky130_fd_sc_hd__buf_2 driver (.A(drive_in[i]), .X(drive_out[i]));
    end

endmodule

`default_nettype wire
