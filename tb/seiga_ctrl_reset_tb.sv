// Power-up and reset test of seiga_ctrl that counts unknown output bits.
`timescale 1ns / 1ps

module seiga_ctrl_reset_tb;

    localparam realtime PERIOD = 31.25;      // 32 MHz
    localparam int RESET_CYCLES = 8;
    localparam int AFTER_CYCLES = 500;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic [3:0] gain;
    logic [3:0] en, sel;
    logic       test_busy, test_done;

    int unknown = 0;
    int samples = 0;                         // output bits
    int busy_cycles = 0;
    int done_cycles = 0;

    seiga_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_en   (test_en),
        .gain      (gain),
        .en        (en),
        .sel       (sel),
        .test_busy (test_busy),
        .test_done (test_done)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic void sample(input string moment);
        logic [9:0] outputs;
        int count = 0;

        outputs = {en, sel, test_busy, test_done};
        for (int k = 0; k < 10; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        samples += 10;
        unknown += count;
        if (count > 0)
            $display("UNKNOWN %s: en %b, sel %b, test_busy %b, test_done %b", moment, en, sel,
                     test_busy, test_done);
        if (test_busy === 1'b1) busy_cycles++;
        if (test_done === 1'b1) done_cycles++;
    endfunction

    // STIMULUS
    // Every register and input starts unknown. gain and test_en stay unknown for most of the
    // reset, which must hold the outputs all the same.
    initial begin
        #5 rst_n = 1'b0;
        #1 sample("at reset assertion");

        for (int k = 0; k < RESET_CYCLES; k++) begin
            @(negedge clk);
            sample($sformatf("reset cycle %0d", k));
            if (k == RESET_CYCLES - 2) begin
                gain = 4'd3;
                test_en = 1'b0;
            end
        end

        // A sequence given up in its second slot, then a full one, so that every state is entered
        @(posedge clk) #9 rst_n = 1'b1;
        for (int k = 0; k < AFTER_CYCLES; k++) begin
            @(negedge clk);
            sample($sformatf("cycle %0d after release", k));
            if (k == 20) test_en = 1'b1;
            if (k == 150) test_en = 1'b0;
            if (k == 153) test_en = 1'b1;
            if (k == 470) test_en = 1'b0;
        end

        $display("test_busy in %0d cycles and test_done in %0d after release", busy_cycles, done_cycles);
        $display("result unknown_outputs %0d", unknown);
        $display("result samples %0d", samples);
        $finish;
    end

endmodule
