// -----------------------------------------------------------------------------
// unaref_model.sv  Real-number model of the 600 mV reference
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module unaref_model #(
    // Q1 and one Q2 unit, Vbe at a reference collector current (Wang and Meijer, section 3.1)
    parameter real VG0_Q1      = 1.125,
    parameter real ETA_Q1      = 5.0,
    parameter real VBE_TR_Q1   = 0.6641,
    parameter real IC_REF_Q1   = 0.47e-6,
    parameter real BETA_TR_Q1  = 14.0,
    parameter real XTB_Q1      = 1.692,
    parameter real VG0_Q2      = 1.125,
    parameter real ETA_Q2      = 5.0,
    parameter real VBE_TR_Q2   = 0.6079,
    parameter real IC_REF_Q2   = 58e-9,
    parameter real BETA_TR_Q2  = 12.5,
    parameter real XTB_Q2      = 1.692,
    parameter real NF          = 1.0,

    // Resistors; R1 below each tap as IEEE 754 bits, code 0 in the low word
    parameter real R2A         = 1.08e6,
    parameter real R2B         = 1.08e6,
    parameter real R3          = 526.9e3,
    parameter [64*32-1:0] R1_LOW = {
        64'h40f6b72945f6c220, 64'h40f6e829fe93c80c, 64'h40f71a004298a4bc, 64'h40f74cb19420cb44,
        64'h40f78043a64771ea, 64'h40f7b4bc5f4e2582, 64'h40f7ea21dae0abc6, 64'h40f8207a6c780c0c,
        64'h40f857cca1deb724, 64'h40f8901f45d7ecf6, 64'h40f8c97962eca5e2, 64'h40f903e2466071ae,
        64'h40f93f618350ecfa, 64'h40f97bfef602a0e6, 64'h40f9b9c2c75e58f2, 64'h40f9f8b570a236c4,
        64'h40fa38dfbf4a0e02, 64'h40fa7a4ad932d986, 64'h40fabd0040fd69b0, 64'h40fb0109dab4c0d6,
        64'h40fb4671f0bcef70, 64'h40fb8d43390fa822, 64'h40fbd588dacc323c, 64'h40fc1f4e7420dbe4,
        64'h40fc6aa0209491ec, 64'h40fcb78a7fb7d6b4, 64'h40fd061abc44f190, 64'h40fd565e93b7e1bc,
        64'h40fda8645e676210, 64'h40fdfc3b1829216a, 64'h40fe51f2698c3ffe, 64'h40fea99ab1b626fe},

    // Mirror, amplifier, tap switch junctions
    parameter real K_B         = 1.0,
    parameter real K_OUT       = 1.0,
    parameter real VOS         = 0.0,
    parameter real VOS_TC      = 0.0,
    parameter real VOS_TC2     = 0.0,
    parameter real LEAK_A      = 25e-12,
    parameter real LEAK_EA     = 0.85,

    // Supply, resistor temperature coefficients, start-up
    parameter real LINE_LOW    = 0.0,
    parameter real LINE_HIGH   = 0.0,
    parameter real TC1         = 0.0,
    parameter real TC2         = 0.0,
    parameter real TNOM_C      = 25.0,
    parameter real VDD_ON      = 1.5,
    parameter real START_DELAY = 100e-6,
    parameter real PD_DELAY    = 100e-6
) (
    input  real        vdd,
    input  logic       pd,
    input  logic [4:0] trim,
    output real        vref
);

    localparam real K_OVER_Q    = 1.380649e-23 / 1.602176634e-19;
    localparam real KELVIN      = 273.15;
    localparam real TR_K        = 300.15;
    localparam real VDD_NOM     = 1.8;
    localparam int  CODES       = 32;
    localparam int  Q2_UNITS    = 8;
    localparam int  P_JUNCTIONS = 32;
    localparam int  BISECTIONS  = 60;

    real temp_c = 27.0;

    // -------------------------------------------------------------------------
    // Trim decoder
    // -------------------------------------------------------------------------
    logic [31:0] sel;

    unaref_trimdec u_dec (
        .trim (trim),
        .pd   (pd),
        .sel  (sel)
    );

    // -------------------------------------------------------------------------
    // Device equations
    // -------------------------------------------------------------------------
    function real r1_low (input int code);
        r1_low = $bitstoreal(R1_LOW[64*code +: 64]);
    endfunction

    function real resistor_factor (input real celsius);
        resistor_factor = 1.0 + TC1 * (celsius - TNOM_C) + TC2 * (celsius - TNOM_C) ** 2;
    endfunction

    function real vbe_ref (input real vg0, input real vbe_tr, input real eta, input real celsius);
        real kelvin;
        kelvin  = celsius + KELVIN;
        vbe_ref = vg0 * (1.0 - kelvin / TR_K) + vbe_tr * kelvin / TR_K
                  - eta * K_OVER_Q * kelvin * $ln(kelvin / TR_K);
    endfunction

    function real beta (input real beta_tr, input real xtb, input real celsius);
        beta = beta_tr * ((celsius + KELVIN) / TR_K) ** xtb;
    endfunction

    function real vbe_q2 (input real emitter, input real celsius);
        real gain;
        gain   = beta(BETA_TR_Q2, XTB_Q2, celsius);
        vbe_q2 = vbe_ref(VG0_Q2, VBE_TR_Q2, ETA_Q2, celsius)
                 + NF * K_OVER_Q * (celsius + KELVIN) * $ln(emitter * gain / (1.0 + gain) / IC_REF_Q2);
    endfunction

    function real emitter_q1 (input real vbe, input real celsius);
        real gain;
        gain       = beta(BETA_TR_Q1, XTB_Q1, celsius);
        emitter_q1 = IC_REF_Q1 * (1.0 + gain) / gain
                     * $exp((vbe - vbe_ref(VG0_Q1, VBE_TR_Q1, ETA_Q1, celsius))
                            / (NF * K_OVER_Q * (celsius + KELVIN)));
    endfunction

    function real junction_leak (input real celsius);
        junction_leak = LEAK_A * $exp(-LEAK_EA / K_OVER_Q * (1.0 / (celsius + KELVIN) - 1.0 / (125.0 + KELVIN)));
    endfunction

    // -------------------------------------------------------------------------
    // Core balance
    // -------------------------------------------------------------------------
    // The Q2 unit current is found by bisection on its logarithm. Above the
    // working point leg B asks for less current than the mirror gives it.
    real current_a;

    function real balance (input real emitter2, input real tap, input real below, input real from_b,
                           input real celsius);
        real factor, leak, chain, node_p, node_b, node_a, current_b;
        factor    = resistor_factor(celsius);
        leak      = junction_leak(celsius);
        chain    = Q2_UNITS * emitter2;
        node_p    = vbe_q2(emitter2, celsius) + factor * (chain * tap + leak * below);
        node_b    = vbe_q2(emitter2, celsius) + factor * (chain * r1_low(0) + leak * from_b
                                                          + P_JUNCTIONS * leak * (r1_low(0) - tap));
        current_b = node_b / (factor * R2B) + chain + (CODES + P_JUNCTIONS) * leak;
        node_a    = node_p - (VOS + VOS_TC * (celsius - 27.0) + VOS_TC2 * (celsius - 27.0) ** 2);
        current_a = node_a / (factor * R2A) + emitter_q1(node_a, celsius);
        balance   = current_b - K_B * current_a;
    endfunction

    function real core_vref (input real tap, input real below, input real from_b, input real celsius);
        real low, high, middle;
        low  = $ln(1e-12);
        high = $ln(1e-5);
        for (int step = 0; step < BISECTIONS; step++) begin
            middle = 0.5 * (low + high);
            if (balance($exp(middle), tap, below, from_b, celsius) > 0.0)
                low = middle;
            else
                high = middle;
        end
        void'(balance($exp(0.5 * (low + high)), tap, below, from_b, celsius));
        core_vref = K_OUT * current_a * R3 * resistor_factor(celsius);
    endfunction

    // -------------------------------------------------------------------------
    // Output level
    // -------------------------------------------------------------------------
    // More than one select connects several taps to P, which then sits near
    // their mean, so the mean of their R1 values is used.
    real level;
    real tap, below, from_b;
    int  selected;

    always @(vdd, sel, temp_c) begin
        tap      = 0.0;
        selected = 0;
        for (int code = 0; code < CODES; code++)
            if (sel[code] === 1'b1) begin
                tap      = tap + r1_low(code);
                selected = selected + 1;
            end
        if (selected == 0 || $isunknown(sel)) begin
            level = 0.0;
        end else begin
            tap    = tap / selected;
            below  = 0.0;
            from_b = 0.0;
            for (int code = 1; code < CODES; code++) begin
                from_b = from_b + r1_low(0) - r1_low(code);
                if (r1_low(code) < tap)
                    below = below + tap - r1_low(code);
            end
            level = core_vref(tap, below, from_b, temp_c)
                    + (vdd < VDD_NOM ? LINE_LOW : LINE_HIGH) * (vdd - VDD_NOM);
        end
    end

    // -------------------------------------------------------------------------
    // Power-down and start-up
    // -------------------------------------------------------------------------
    logic powered;
    logic ready = 1'b0;
    real  ready_at = 0.0;

    always @* powered = (pd === 1'b0) && (vdd >= VDD_ON);

    // pd_released marks a release of pd from a supply that was already up
    logic pd_released = 1'b0;

    always @(pd, vdd) begin
        if (vdd < VDD_ON)
            pd_released = 1'b0;
        else if (pd === 1'b1)
            pd_released = 1'b1;
    end

    always @(powered) begin
        if (!powered)
            ready = 1'b0;
        else
            ready_at = $realtime + 1e9 * (pd_released ? PD_DELAY : START_DELAY);
    end

    always begin
        wait (powered && !ready);
        // A wait shorter than the 1 ps precision would round to zero and spin.
        if (ready_at - $realtime > 0.5e-3)
            #(ready_at - $realtime);
        else
            ready = 1'b1;
    end

    assign vref = ready ? level : 0.0;

endmodule
