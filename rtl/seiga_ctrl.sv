// Gain decoder, power-down control and production-test sequencer of the Seiga LNTA.
`timescale 1ns / 1ps

module seiga_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test_en,
    input  logic [3:0] gain,
    output logic [3:0] en,
    output logic [3:0] sel,
    output logic       test_busy,
    output logic       test_done,
    output logic       macro_pd
);

    typedef enum logic [1:0] {
        RECEIVE = 2'd0,
        TEST    = 2'd1,
        DONE    = 2'd2,
        ABORT   = 2'd3
    } mode_t;

    localparam logic [5:0] LAST_CYCLE = 6'd63;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       sleep;
    logic [1:0] sleep_sync;
    logic [1:0] pd_hold;
    logic       awake;
    logic [1:0] test_sync;
    logic       test_level;
    logic       test_last;
    logic       test_rise;

    mode_t      mode, mode_next;
    logic [1:0] branch, branch_next;
    logic [5:0] cycle, cycle_next;
    logic [3:0] receive_en;
    logic [3:0] en_next, sel_next;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // POWER-DOWN SYNCHRONISER
    // pd clears the registers below at once, as the reset does, and both release on the second
    // rising edge, one cycle before a branch can be enabled, so the macro's references start first.
    assign sleep = pd | ~rst_n;

    always_ff @(posedge clk or posedge sleep) begin
        if (sleep) sleep_sync <= 2'b11;
        else       sleep_sync <= {sleep_sync[0], 1'b0};
    end

    assign awake = ~sleep_sync[1];

    // MACRO POWER-DOWN
    // macro_pd follows pd alone, so a reset leaves the macro's bias running with every branch off,
    // as the common-mode loop expects at reset release. It rises with pd and falls on the second
    // rising edge after pd, together with the release above. A pd pulse between two edges reaches
    // the macro as it is.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pd_hold <= 2'b00;
        else        pd_hold <= {pd_hold[0], pd};
    end

    assign macro_pd = pd | pd_hold[1];

    // TEST PIN SYNCHRONISER
    // Cleared by reset alone, so it keeps following test_en through power-down and a level that
    // is still high at wake-up shows no rising edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_sync <= 2'b00;
            test_last <= 1'b0;
        end else begin
            test_sync <= {test_sync[0], test_en};
            test_last <= test_level;
        end
    end

    assign test_level = test_sync[1];
    assign test_rise  = test_level && !test_last;

    // SEQUENCE
    // A low test pin always returns to receive mode, also in the middle of a
    // sequence, so the tester can abort by releasing it. The branch stays
    // enabled for one ABORT cycle with its select off, so that the mux opens
    // before en changes, as it does at the end of a slot.
    always_comb begin
        mode_next   = mode;
        branch_next = branch;
        cycle_next  = cycle;

        case (mode)
            RECEIVE, ABORT: begin
                mode_next = RECEIVE;
                if (test_rise) begin
                    mode_next   = TEST;
                    branch_next = 2'd0;
                    cycle_next  = 6'd0;
                end
            end
            TEST: begin
                if (!test_level) begin
                    mode_next = ABORT;
                end else if (cycle == LAST_CYCLE) begin
                    cycle_next = 6'd0;
                    if (branch == 2'd3) mode_next = DONE;
                    else                branch_next = branch + 2'd1;
                end else begin
                    cycle_next = cycle + 6'd1;
                end
            end
            DONE: begin
                if (!test_level) mode_next = RECEIVE;
            end
        endcase
    end

    // OUTPUT DECODE
    assign receive_en = gain[3] ? 4'b1111 : {gain[2:0], 1'b0};

    // Outputs are decoded from the next state so that the registers below
    // show the slot cycle in the same clock period as the state.
    always_comb begin
        en_next  = 4'b0000;
        sel_next = 4'b0000;

        case (mode_next)
            TEST: begin
                en_next = 4'b0001 << branch_next;
                if (cycle_next != 6'd0 && cycle_next != LAST_CYCLE) sel_next = en_next;
            end
            ABORT:   en_next = 4'b0001 << branch_next;
            DONE:    en_next = 4'b0000;
            default: en_next = receive_en;
        endcase
    end

    // REGISTERS
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            mode      <= RECEIVE;
            branch    <= 2'd0;
            cycle     <= 6'd0;
            en        <= 4'b0000;
            sel       <= 4'b0000;
            test_busy <= 1'b0;
            test_done <= 1'b0;
        end else begin
            mode      <= mode_next;
            branch    <= branch_next;
            cycle     <= cycle_next;
            en        <= en_next;
            sel       <= sel_next;
            test_busy <= (mode_next == TEST);
            test_done <= (mode_next == DONE);
        end
    end

endmodule
