// =============================================================================
// foslar_model.sv   Real-number model of gain, match and detector
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Complex arithmetic
// -----------------------------------------------------------------------------

package foslar_model_pkg;

    class Complex;
        real re;
        real im;

        function new(real re = 0.0, real im = 0.0);
            this.re = re;
            this.im = im;
        endfunction
    endclass

    function automatic Complex cx(real re, real im = 0.0);
        cx = new(re, im);
    endfunction

    function automatic Complex add(Complex a, Complex b);
        add = new(a.re + b.re, a.im + b.im);
    endfunction

    function automatic Complex sub(Complex a, Complex b);
        sub = new(a.re - b.re, a.im - b.im);
    endfunction

    function automatic Complex mul(Complex a, Complex b);
        mul = new(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
    endfunction

    function automatic Complex div(Complex a, Complex b);
        real norm;
        norm = b.re * b.re + b.im * b.im;
        div = new((a.re * b.re + a.im * b.im) / norm, (a.im * b.re - a.re * b.im) / norm);
    endfunction

    function automatic Complex inv(Complex a);
        inv = div(cx(1.0), a);
    endfunction

    function automatic Complex scale(Complex a, real factor);
        scale = new(a.re * factor, a.im * factor);
    endfunction

    function automatic real magnitude(Complex a);
        magnitude = $sqrt(a.re * a.re + a.im * a.im);
    endfunction

    function automatic real db20(Complex a);
        db20 = 20.0 * $log10(magnitude(a));
    endfunction

endpackage

// -----------------------------------------------------------------------------
// Macro
// -----------------------------------------------------------------------------

module foslar_model (
    input  logic [3:0] bank,
    input  logic       enable,
    input  logic       pd,
    input  logic       strobe,
    input  real        level,
    output real        vdet,
    output logic       cmp
);

    import foslar_model_pkg::*;

    localparam real PI         = 3.14159265358979;
    localparam int  CODES      = 16;
    localparam int  LAW_POINTS = 16;

    // Board and tester
    real r_port, q_coil, f_q;
    real lg, ls, ld;
    real f_rf, f_trim, a_trim;

    // lna_core with its bias, at its operating point
    real c_in, c_dc, g_dc, c_gs, c_gd, c_g, g_g, c_s, g_s;
    real gm, tau_gm, alpha;
    real g_d, c_d, c_out, c_o;

    // cap_bank at each code
    real c_bank   [CODES];
    real r_bank   [CODES];
    real c_bank_g [CODES];
    real c_bank_s [CODES];
    real g_bank_g [CODES];
    real g_bank_s [CODES];

    // Detector load on ld, and its reading at the amplitudes on ld that its
    // own run swept, the no-tone reading first
    real g_det_on, c_det_on, g_det_off, c_det_off;
    int  det_points;
    real det_amplitude [LAW_POINTS];
    real det_reading   [LAW_POINTS];

    // Comparator, input-referred
    real    cmp_offset, cmp_noise;
    integer noise_seed;

    logic loaded = 1'b0;

    // ---------------------------------------------------------------------------
    // Parameters
    // ---------------------------------------------------------------------------

    // Every parameter must be given, so a run with one missing stops here
    function automatic real required(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model parameter %s is not given", name);
        return value;
    endfunction

    initial begin
        r_port = required("r_port");
        q_coil = required("q_coil");
        f_q    = required("f_q");
        lg     = required("lg");
        ls     = required("ls");
        ld     = required("ld");
        f_rf   = required("f_rf");
        f_trim = required("f_trim");
        a_trim = required("a_trim");

        c_in   = required("c_in");
        c_dc   = required("c_dc");
        g_dc   = required("g_dc");
        c_gs   = required("c_gs");
        c_gd   = required("c_gd");
        c_g    = required("c_g");
        g_g    = required("g_g");
        c_s    = required("c_s");
        g_s    = required("g_s");
        gm     = required("gm");
        tau_gm = required("tau_gm");
        alpha  = required("alpha");
        g_d    = required("g_d");
        c_d    = required("c_d");
        c_out  = required("c_out");
        c_o    = required("c_o");

        for (int code = 0; code < CODES; code++) begin
            c_bank[code]   = required($sformatf("c_bank%0d", code));
            r_bank[code]   = required($sformatf("r_bank%0d", code));
            c_bank_g[code] = required($sformatf("c_bank_g%0d", code));
            c_bank_s[code] = required($sformatf("c_bank_s%0d", code));
            g_bank_g[code] = required($sformatf("g_bank_g%0d", code));
            g_bank_s[code] = required($sformatf("g_bank_s%0d", code));
        end

        g_det_on   = required("g_det_on");
        c_det_on   = required("c_det_on");
        g_det_off  = required("g_det_off");
        c_det_off  = required("c_det_off");
        det_points = int'(required("det_points"));
        if (det_points < 2 || det_points > LAW_POINTS)
            $fatal(1, "the detector law has %0d points, not 2 to %0d", det_points, LAW_POINTS);
        for (int point = 0; point < det_points; point++) begin
            det_amplitude[point] = required($sformatf("det_amplitude%0d", point));
            det_reading[point]   = required($sformatf("det_reading%0d", point));
        end
        cmp_offset = required("cmp_offset");
        cmp_noise  = required("cmp_noise");
        noise_seed = int'(required("seed"));
        loaded     = 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Elements
    // ---------------------------------------------------------------------------

    function automatic Complex capacitor(real capacitance, real omega);
        capacitor = cx(0.0, omega * capacitance);
    endfunction

    // Series loss fixed at f_q, as the board's coils have it
    function automatic Complex coil(real inductance, real omega);
        coil = cx(2.0 * PI * f_q * inductance / q_coil, omega * inductance);
    endfunction

    // Cdc with its loss in series with the gate
    function automatic Complex dc_block(real omega);
        dc_block = cx(g_dc, omega * c_dc);
    endfunction

    // gm lags by its transit delay
    function automatic Complex transconductance(real omega);
        transconductance = cx(gm * $cos(omega * tau_gm), -gm * $sin(omega * tau_gm));
    endfunction

    // One bank branch: the units' capacitance in series with the switches
    function automatic Complex bank_branch(int code, real omega);
        bank_branch = inv(add(cx(r_bank[code]), inv(capacitor(c_bank[code], omega))));
    endfunction

    // ---------------------------------------------------------------------------
    // Stage
    // ---------------------------------------------------------------------------

    // Source follows the gate through gm, with the body effect and the
    // source's own load in y_s:
    //   vs (y_s + y_gs + gm) = vg (y_gs + gm)
    function automatic Complex follow(int code, real omega);
        Complex y_gs;
        Complex y_s;
        Complex g_m;
        y_gs = add(capacitor(c_gs, omega), bank_branch(code, omega));
        y_s  = add(add(inv(coil(ls, omega)), cx(g_s + g_bank_s[code])),
                   capacitor(c_s + c_bank_s[code], omega));
        g_m  = transconductance(omega);
        follow = div(add(y_gs, g_m), add(add(y_s, y_gs), g_m));
    endfunction

    function automatic Complex port_node(real omega);
        port_node = inv(add(cx(1.0 / r_port), capacitor(c_o, omega)));
    endfunction

    // Drain tank: Ld with its loss, de-Q and cascode, detector, Cout into 50 ohm
    function automatic Complex drain_admittance(real omega, bit detector_on);
        Complex y_tank;
        Complex y_out;
        Complex y_det;
        y_tank = add(inv(coil(ld, omega)), add(cx(g_d), capacitor(c_d, omega)));
        y_out  = inv(add(inv(capacitor(c_out, omega)), port_node(omega)));
        if (detector_on)
            y_det = add(cx(g_det_on), capacitor(c_det_on, omega));
        else
            y_det = add(cx(g_det_off), capacitor(c_det_off, omega));
        drain_admittance = add(add(y_tank, y_det), y_out);
    endfunction

    // Gain from the gate to ld. The cascode passes alpha gm vgs, and the
    // layout couples the gate to ld through c_gd:
    //   vd (y_d + y_gd) = vg (y_gd - alpha gm (1 - k))
    function automatic Complex drain_gain(int code, real omega, bit detector_on);
        Complex y_gd;
        Complex drive;
        y_gd  = capacitor(c_gd, omega);
        drive = scale(mul(transconductance(omega), sub(cx(1.0), follow(code, omega))), alpha);
        drain_gain = div(sub(y_gd, drive), add(drain_admittance(omega, detector_on), y_gd));
    endfunction

    // ---------------------------------------------------------------------------
    // Input loop
    // ---------------------------------------------------------------------------

    // The gate sees y_g, the source branch y_gs (1 - k), whose real part is
    // gm Ls / C, and the Miller term y_gd (1 - A)
    function automatic Complex gate_admittance(int code, real omega, bit detector_on);
        Complex y_gs;
        Complex y_g;
        Complex source_branch;
        Complex miller;
        y_gs = add(capacitor(c_gs, omega), bank_branch(code, omega));
        y_g  = add(cx(g_g + g_bank_g[code]), capacitor(c_g + c_bank_g[code], omega));
        source_branch = mul(y_gs, sub(cx(1.0), follow(code, omega)));
        miller        = mul(capacitor(c_gd, omega), sub(cx(1.0), drain_gain(code, omega, detector_on)));
        gate_admittance = add(add(y_g, source_branch), miller);
    endfunction

    // Admittance at rf_in, through Cdc to the gate
    function automatic Complex input_admittance(int code, real omega, bit detector_on);
        Complex z_gate;
        z_gate = inv(gate_admittance(code, omega, detector_on));
        input_admittance = add(capacitor(c_in, omega),
                               inv(add(inv(dc_block(omega)), z_gate)));
    endfunction

    // Gate voltage for 1 V open-circuit at the port, through Lg and Cdc
    function automatic Complex gate_per_volt(int code, real omega, bit detector_on);
        Complex z_source;
        Complex y_rf_in;
        Complex v_open;
        Complex z_thev;
        z_source = add(cx(r_port), coil(lg, omega));
        y_rf_in  = add(inv(z_source), capacitor(c_in, omega));
        v_open   = div(inv(z_source), y_rf_in);
        z_thev   = add(inv(y_rf_in), inv(dc_block(omega)));
        gate_per_volt = div(div(v_open, z_thev),
                            add(inv(z_thev), gate_admittance(code, omega, detector_on)));
    endfunction

    function automatic Complex drain_per_volt(int code, real frequency, bit detector_on);
        real omega;
        omega = 2.0 * PI * frequency;
        drain_per_volt = mul(gate_per_volt(code, omega, detector_on),
                             drain_gain(code, omega, detector_on));
    endfunction

    // ---------------------------------------------------------------------------
    // S-parameters, test mode off
    // ---------------------------------------------------------------------------

    function automatic real s21_db(int code, real frequency);
        real omega;
        Complex v_ld;
        Complex z_out;
        Complex v_out;
        omega  = 2.0 * PI * frequency;
        v_ld   = drain_per_volt(code, frequency, 1'b0);
        z_out  = port_node(omega);
        v_out  = div(mul(v_ld, z_out), add(z_out, inv(capacitor(c_out, omega))));
        s21_db = db20(scale(v_out, 2.0));
    endfunction

    function automatic real s11_db(int code, real frequency);
        real omega;
        Complex z_in;
        omega  = 2.0 * PI * frequency;
        z_in   = add(coil(lg, omega), inv(input_admittance(code, omega, 1'b0)));
        s11_db = db20(div(sub(z_in, cx(r_port)), add(z_in, cx(r_port))));
    endfunction

    // ---------------------------------------------------------------------------
    // Detector
    // ---------------------------------------------------------------------------

    // Between neighbouring points of the detector's run the reading is a square
    // law with its own gain,
    //   v = v_i + k_i (a^2 - a_i^2),  k_i = (v_i+1 - v_i) / (a_i+1^2 - a_i^2).
    // Nothing was measured above the last amplitude, so the model stops there
    // rather than clip.
    function automatic real detector_law(real amplitude);
        int  upper;
        real gain;
        if (amplitude > det_amplitude[det_points - 1])
            $fatal(1, "%.4f V on ld is above the %.4f V that the detector's run swept",
                   amplitude, det_amplitude[det_points - 1]);
        upper = 1;
        while (upper < det_points - 1 && amplitude > det_amplitude[upper])
            upper++;
        gain = (det_reading[upper] - det_reading[upper - 1]) /
               (det_amplitude[upper] ** 2 - det_amplitude[upper - 1] ** 2);
        detector_law = det_reading[upper - 1] +
                       gain * (amplitude ** 2 - det_amplitude[upper - 1] ** 2);
    endfunction

    function automatic real ld_amplitude(int code);
        ld_amplitude = a_trim * magnitude(drain_per_volt(code, f_trim, 1'b1));
    endfunction

    // The filter settles within the two cycles that trim_ctrl waits at each
    // code, so the reading follows the bank at once
    always @(bank or enable or pd or loaded)
        vdet = enable && !pd && loaded ? detector_law(ld_amplitude(bank)) : 0.0;

    // ---------------------------------------------------------------------------
    // Comparator
    // ---------------------------------------------------------------------------

    // One noise draw at each strobe, the decision held until the next one
    always @(posedge strobe or negedge enable or posedge pd) begin
        real noise;
        if (!enable || pd) begin
            cmp <= 1'b0;
        end else begin
            noise = cmp_noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            cmp <= #2 (vdet - level - cmp_offset + noise) > 0.0;
        end
    end

    initial cmp = 1'b0;

endmodule
