// Power-up and reset test of seiga_ctrl that counts unknown output bits.
`timescale 1ns / 1ps

module seiga_ctrl_reset_tb;

    localparam realtime PERIOD = 31.25;      // 32 MHz
    localparam int RESET_CYCLES = 8;
    localparam int AFTER_CYCLES = 500;
    localparam int WAKE_CYCLE = 10;          // pd of the second controller falls after release

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en;
    logic [3:0] gain;
    logic [1:0] pd;                          // held low, and high through reset

    logic [3:0] en [0:1];
    logic [3:0] sel [0:1];
    logic       test_busy [0:1];
    logic       test_done [0:1];
    logic       macro_pd [0:1];

    int unknown = 0;
    int samples = 0;                         // output bits
    int busy_cycles [0:1] = '{0, 0};
    int done_cycles [0:1] = '{0, 0};

    for (genvar k = 0; k < 2; k++) begin : controller
        seiga_ctrl dut (
            .clk       (clk),
            .rst_n     (rst_n),
            .pd        (pd[k]),
            .test_en   (test_en),
            .gain      (gain),
            .en        (en[k]),
            .sel       (sel[k]),
            .test_busy (test_busy[k]),
            .test_done (test_done[k]),
            .macro_pd  (macro_pd[k])
        );
    end

    always #(PERIOD / 2) clk = ~clk;

    function automatic void sample(input string moment);
        logic [10:0] outputs;
        string name;
        int count;

        for (int k = 0; k < 2; k++) begin
            outputs = {en[k], sel[k], test_busy[k], test_done[k], macro_pd[k]};
            name = k ? "pd high in reset" : "pd low";
            count = 0;
            for (int b = 0; b < 11; b++)
                if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) count++;
            samples += 11;
            unknown += count;
            if (count > 0)
                $display("UNKNOWN %s, %s: en %b, sel %b, test_busy %b, test_done %b, macro_pd %b",
                         moment, name, en[k], sel[k], test_busy[k], test_done[k], macro_pd[k]);
            if (test_busy[k] === 1'b1) busy_cycles[k]++;
            if (test_done[k] === 1'b1) done_cycles[k]++;
        end
    endfunction

    // STIMULUS
    // Every register and input starts unknown. gain and test_en stay unknown for most of the
    // reset, which must hold the outputs all the same. pd is driven from reset assertion, since
    // macro_pd passes it on through a reset: low for the first controller, and high through the
    // reset for the second, released after it.
    initial begin
        #5 rst_n = 1'b0;
        pd = 2'b10;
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
            if (k == WAKE_CYCLE) pd[1] = 1'b0;
            if (k == 20) test_en = 1'b1;
            if (k == 150) test_en = 1'b0;
            if (k == 153) test_en = 1'b1;
            if (k == 470) test_en = 1'b0;
        end

        $display("pd low: test_busy in %0d cycles and test_done in %0d after release",
                 busy_cycles[0], done_cycles[0]);
        $display("pd high in reset: test_busy in %0d cycles and test_done in %0d after release",
                 busy_cycles[1], done_cycles[1]);
        $display("result unknown_outputs %0d", unknown);
        $display("result samples %0d", samples);
        $finish;
    end

endmodule
