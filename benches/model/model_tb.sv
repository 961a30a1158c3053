// Reads back the model's Gm, noise and atest current for the model bench.
`timescale 1ns / 1ps

module model_tb;
    logic [3:0] en;
    logic [3:0] sel;
    logic       pd;
    real vin, iout, gm, vnoise, iatest;
    integer fd;

    seiga_lnta_model model (.en(en), .sel(sel), .pd(pd), .vin(vin), .iout(iout), .gm(gm), .vnoise(vnoise), .iatest(iatest));

    initial begin
        fd = $fopen("model.txt", "w");
        if (fd == 0) $fatal(1, "model_tb: cannot write model.txt");

        // RECEIVE AT CODE 8
        vin = 1.0;
        pd  = 1'b0;
        en  = 4'b1111;
        sel = 4'b0000;
        #1;
        $fdisplay(fd, "gm %.9e", gm);
        $fdisplay(fd, "vnoise %.9e", vnoise);
        $fdisplay(fd, "gu %.9e", model.gu);
        $fdisplay(fd, "hin %.9e", model.hin);

        // RECEIVE AT CODES 4, 2 AND 1
        for (int k = 1; k < 4; k++) begin
            en = 4'b0001 << k;
            #1;
            $fdisplay(fd, "gm%0d %.9e", 1 << (k - 1), gm);
        end

        // TEST SLOTS
        for (int k = 0; k < 4; k++) begin
            en  = 4'b0001 << k;
            sel = 4'b0001 << k;
            #1;
            $fdisplay(fd, "iatest%0d %.9e", k, iatest);
        end

        // POWER-DOWN AT CODE 8, BRANCH 3 SELECTED
        pd = 1'b1;
        en = 4'b1111;
        #1;
        $fdisplay(fd, "gm_pd %.9e", gm);
        $fdisplay(fd, "vnoise_pd %.9e", vnoise);
        $fdisplay(fd, "iatest_pd %.9e", iatest);
        $fclose(fd);
        $finish;
    end
endmodule
