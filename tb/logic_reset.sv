// -----------------------------------------------------------------------------
// logic_reset.sv  Unknown outputs after power-up and power-down
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset;

    localparam time RAMP_STEP  = 100;
    localparam time START_WAIT = 2_000_000;
    localparam time PD_WAIT    = 100_000;
    localparam real VDD        = 1.8;

    real        vdd;
    logic       pd_high_start;
    logic       pd_low_start;
    logic [4:0] trim;
    real        vref_high_start;
    real        vref_low_start;

    integer     unknown_outputs;

    // One part powers up in power-down, the other enabled
    unaref_model u_pd_high (
        .vdd  (vdd),
        .pd   (pd_high_start),
        .trim (trim),
        .vref (vref_high_start)
    );

    unaref_model u_pd_low (
        .vdd  (vdd),
        .pd   (pd_low_start),
        .trim (trim),
        .vref (vref_low_start)
    );

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    task automatic check_outputs(input string where);
        logic [31:0] sel;

        sel = u_pd_high.u_dec.sel;
        if ($isunknown(sel)) begin
            $display("UNKNOWN %s, part started in power-down: sel %b", where, sel);
            unknown_outputs += $countbits(sel, 1'bx, 1'bz);
        end
        if (!finite(vref_high_start)) begin
            $display("UNKNOWN %s, part started in power-down: vref %f", where, vref_high_start);
            unknown_outputs++;
        end

        sel = u_pd_low.u_dec.sel;
        if ($isunknown(sel)) begin
            $display("UNKNOWN %s, part started enabled: sel %b", where, sel);
            unknown_outputs += $countbits(sel, 1'bx, 1'bz);
        end
        if (!finite(vref_low_start)) begin
            $display("UNKNOWN %s, part started enabled: vref %f", where, vref_low_start);
            unknown_outputs++;
        end
    endtask

    initial begin
        unknown_outputs = 0;
        vdd           = 0.0;
        pd_high_start = 1'b1;
        pd_low_start  = 1'b0;
        trim          = 5'd16;

        // Supply ramp to 1.8 V in 10 us
        for (int step = 1; step <= 100; step++) begin
            #RAMP_STEP;
            vdd = VDD * step / 100.0;
        end
        #PD_WAIT;
        check_outputs("after power-up");
        #START_WAIT;
        check_outputs("after start-up");

        // Power-down and release on both parts
        pd_high_start = 1'b0;
        #START_WAIT;
        check_outputs("after the first release of pd");
        pd_high_start = 1'b1;
        pd_low_start  = 1'b1;
        #PD_WAIT;
        check_outputs("in pd");
        pd_high_start = 1'b0;
        pd_low_start  = 1'b0;
        #START_WAIT;
        check_outputs("after pd");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
