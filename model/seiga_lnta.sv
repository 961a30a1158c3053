// Real-number model of the Seiga LNTA macro at 2.44 GHz, with parameters from block runs at one corner.
`timescale 1ns / 1ps

module seiga_lnta_model #(
    parameter string PARAMETERS = "seiga_lnta.params"  // overridden by +parameters=FILE
) (
    input  logic [3:0] en,
    input  logic [3:0] sel,
    input  logic       pd,
    input  real        vin,     // differential input at the pins, V
    output real        iout,    // differential output current, A
    output real        gm,      // S
    output real        vnoise,  // input-referred noise density at the pins, V/sqrt(Hz)
    output real        iatest   // A
);

    // PARAMETERS
    // gu is a unit pair's (one unit a leg) differential transconductance, i_dm over v_dm at
    // the gates with the outputs held, which is half of one unit's own.
    real gu_n;           // nCS path, S
    real gu_p;           // pCS path, S
    real phase_pn_deg;   // phase of the pCS path against the nCS path, degrees
    real g_leak;         // one disabled unit pair, gate to held output, S
    real phase_leak_deg; // phase of g_leak against gu, degrees
    real hin_np;         // pin-to-gate divider of each gate line
    real hin_pp;
    real hin_nn;
    real hin_pn;
    real hout [1:8];     // output split into the load, at n enabled units
    real in_core;        // core output noise at code 8, outputs held, A/sqrt(Hz)
    real in_load;        // load noise into the output, A/sqrt(Hz)
    real vn_gate;        // gate bias noise at the gates, V/sqrt(Hz)
    real i_replica;      // atest current of one replica unit, A

    real gu, hin, hin_n, hin_p, cos_pn, leak_re, leak_im;
    integer n;
    logic loaded = 1'b0;

    // FILE READING
    // Every parameter must be given exactly once, so a block run that fails stops the model.
    initial begin
        reg [8*256-1:0] path, line;
        reg [8*32-1:0]  name, rest;
        reg [20:0]      seen;
        integer fd, count, index;
        real value;

        path = PARAMETERS;
        void'($value$plusargs("parameters=%s", path));
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: no parameter file %0s", path);

        // A line is "name value", and a line that starts with "# " is a comment. A third field
        // catches a number with trailing characters, which %f alone would accept.
        seen = 0;
        while ($fgets(line, fd) != 0) begin
            name  = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name == "#") continue;
            if (count != 2) $fatal(1, "model: unreadable line '%0s' in %0s", line, path);
            case (name)
                "gu_n":           begin gu_n           = value; index =  0; end
                "gu_p":           begin gu_p           = value; index =  1; end
                "phase_pn_deg":   begin phase_pn_deg   = value; index =  2; end
                "g_leak":         begin g_leak         = value; index =  3; end
                "phase_leak_deg": begin phase_leak_deg = value; index =  4; end
                "hin_np":         begin hin_np         = value; index =  5; end
                "hin_pp":         begin hin_pp         = value; index =  6; end
                "hin_nn":         begin hin_nn         = value; index =  7; end
                "hin_pn":         begin hin_pn         = value; index =  8; end
                "hout_1":         begin hout[1]        = value; index =  9; end
                "hout_2":         begin hout[2]        = value; index = 10; end
                "hout_3":         begin hout[3]        = value; index = 11; end
                "hout_4":         begin hout[4]        = value; index = 12; end
                "hout_5":         begin hout[5]        = value; index = 13; end
                "hout_6":         begin hout[6]        = value; index = 14; end
                "hout_7":         begin hout[7]        = value; index = 15; end
                "hout_8":         begin hout[8]        = value; index = 16; end
                "in_core":        begin in_core        = value; index = 17; end
                "in_load":        begin in_load        = value; index = 18; end
                "vn_gate":        begin vn_gate        = value; index = 19; end
                "i_replica":      begin i_replica      = value; index = 20; end
                default: $fatal(1, "model: unknown parameter %0s in %0s", name, path);
            endcase
            if (seen[index]) $fatal(1, "model: %0s given twice in %0s", name, path);
            seen[index] = 1'b1;
        end
        $fclose(fd);
        if (~&seen) $fatal(1, "model: parameters missing in %0s (mask %h)", path, seen);

        // The two paths add as phasors, and each gate line is weighted by the path it drives
        cos_pn = $cos(phase_pn_deg * 3.14159265358979 / 180.0);
        hin_n  = (hin_np + hin_nn) / 2.0;
        hin_p  = (hin_pp + hin_pn) / 2.0;
        gu  = $sqrt(gu_n * gu_n + gu_p * gu_p + 2.0 * gu_n * gu_p * cos_pn);
        hin = $sqrt(gu_n * gu_n * hin_n * hin_n + gu_p * gu_p * hin_p * hin_p
                    + 2.0 * gu_n * hin_n * gu_p * hin_p * cos_pn) / gu;
        leak_re = g_leak * $cos(phase_leak_deg * 3.14159265358979 / 180.0);
        leak_im = g_leak * $sin(phase_leak_deg * 3.14159265358979 / 180.0);
        loaded = 1'b1;
    end

    // TRANSFER
    // Gm(n) = |n gu + (8 - n) g_leak| Hin Hout(n), with n the enabled units of a leg
    always @(en or sel or pd or vin or loaded) begin
        n = en[0] + en[1] + 2 * en[2] + 4 * en[3];

        // At code 0 the macro passes only the leak of its disabled units, which no receive
        // code uses, so Gm is taken as zero there. An unknown pd counts as power-down.
        if (!loaded || n == 0 || pd !== 1'b0) begin
            gm     = 0.0;
            vnoise = 0.0;
        end else begin
            gm = $sqrt((n * gu + (8 - n) * leak_re) ** 2 + ((8 - n) * leak_im) ** 2) * hin * hout[n];

            // The core's channel noise power scales with the enabled units, and the
            // gate bias noise reaches the gates through the divider.
            vnoise = $sqrt((in_core * in_core * n / 8.0) * hout[n] * hout[n] + in_load * in_load) / gm;
            vnoise = $sqrt(vnoise * vnoise + vn_gate * vn_gate / (hin * hin));
        end
        iout = gm * vin;

        // TEST CURRENT
        // A replica conducts only while its branch's cascode line is biased
        if (loaded && pd === 1'b0)
            iatest = i_replica * ((en[0] & sel[0]) + (en[1] & sel[1])
                                  + 2 * (en[2] & sel[2]) + 4 * (en[3] & sel[3]));
        else
            iatest = 0.0;
    end

endmodule
