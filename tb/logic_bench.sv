// -----------------------------------------------------------------------------
// logic_bench.sv  Self-checking bench of the model and trim decoder
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam time START_WAIT = 2_000_000;
    localparam time CODE_WAIT  = 100_000;
    localparam real STEP_MIN   = 2.0e-3;
    localparam real STEP_MAX   = 4.0e-3;
    localparam real VREF_OFF   = 1.0e-6;
    localparam real NOMINAL    = 27.0;

    real        vdd;
    logic       pd;
    logic [4:0] trim;
    real        vref;

    real        reading [32];
    integer     failures;

    unaref_model u_model (
        .vdd  (vdd),
        .pd   (pd),
        .trim (trim),
        .vref (vref)
    );

    // Select bits against the code
    task automatic check_select(input string where);
        logic [31:0] sel;
        logic [31:0] expected;

        sel      = u_model.u_dec.sel;
        expected = pd ? 32'd0 : 32'd1 << trim;
        if (sel !== expected) begin
            $display("FAIL %s pd %b code %0d: sel %b, expected %b", where, pd, trim, sel, expected);
            failures++;
        end
        if (!pd && $countones(sel) != 1) begin
            $display("FAIL %s code %0d: sel is not one-hot", where, trim);
            failures++;
        end
    endtask

    // Power-down at every code
    task automatic sweep_power_down(input string where);
        pd = 1'b1;
        for (int code = 0; code < 32; code++) begin
            trim = code[4:0];
            #CODE_WAIT;
            check_select(where);
            if (!(vref >= -VREF_OFF && vref <= VREF_OFF)) begin
                $display("FAIL %s pd code %0d: vref %.6f V in power-down", where, code, vref);
                failures++;
            end
        end
    endtask

    // Every code with pd low, steps between neighbours
    task automatic sweep_codes(input string where, input bit check_step);
        real step;

        trim = 5'd0;
        pd   = 1'b0;
        #START_WAIT;
        for (int code = 0; code < 32; code++) begin
            trim = code[4:0];
            #CODE_WAIT;
            check_select(where);
            reading[code] = vref;
        end

        for (int code = 1; code < 32; code++) begin
            step = reading[code] - reading[code - 1];
            if (!(step > 0.0)) begin
                $display("FAIL %s code %0d: vref %.6f V not above code %0d (%.6f V)",
                         where, code, reading[code], code - 1, reading[code - 1]);
                failures++;
            end else if (check_step && (step < STEP_MIN || step > STEP_MAX)) begin
                $display("FAIL %s code %0d: step %.3f mV outside 2 to 4 mV", where, code, step * 1e3);
                failures++;
            end
        end
        $display("%s: vref %.3f mV at code 0, %.3f mV at code 16, %.3f mV at code 31",
                 where, reading[0] * 1e3, reading[16] * 1e3, reading[31] * 1e3);
    endtask

    initial begin
        failures = 0;
        vdd      = 1.8;
        pd       = 1'b1;
        trim     = 5'd16;
        #CODE_WAIT;

        // Nominal supply and temperature
        u_model.temp_c = NOMINAL;
        sweep_power_down("1.8 V 27 C");
        sweep_codes("1.8 V 27 C", 1'b1);
        sweep_power_down("1.8 V 27 C after release");

        // Supply ends at 27 C
        vdd = 1.62;
        sweep_codes("1.62 V 27 C", 1'b1);
        sweep_power_down("1.62 V 27 C");
        vdd = 1.98;
        sweep_codes("1.98 V 27 C", 1'b1);
        sweep_power_down("1.98 V 27 C");

        // Temperature ends, order only: the step follows absolute temperature
        vdd = 1.8;
        u_model.temp_c = -40.0;
        sweep_codes("1.8 V -40 C", 1'b0);
        sweep_power_down("1.8 V -40 C");
        u_model.temp_c = 125.0;
        sweep_codes("1.8 V 125 C", 1'b0);
        sweep_power_down("1.8 V 125 C");
        u_model.temp_c = NOMINAL;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
