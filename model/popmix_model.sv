`timescale 1ns / 1ps

// emf and vport are the antenna emf and the port voltage at the rf tone, moved down to the if by the
// lo, so that a tone at f_lo + f_if is a tone at f_if here. vout is outp - outn.
module popmix_model (
    input  real        emf,
    input  logic [5:0] trim,
    input  logic       cmp_clk,
    output logic       cmp,
    output real        vout,
    output real        vport
);

    localparam real PI = 3.141592653589793;
    localparam real RA = 50.0;
    localparam real STEP_NS = 0.5;

    // mixer: thevenin source k_mix * emf behind r_mix, port voltage q_port * emf with the baseband shorted
    real k_mix;
    real r_mix;
    real q_port;

    // baseband: differential feedback resistance and capacitance, node capacitance
    real rf_diff;
    real cf_diff;
    real c_node;

    // ota: a0 (1 + s tau_zero) / ((1 + s tau_one) (1 + s tau_two)), input offset
    real a0;
    real tau_zero;
    real tau_one;
    real tau_two;
    real offset;

    // trim dac: circulating current at code 0 and the step of each bit
    real dac_code0;
    real dac_bit [6];

    // comparator offset and decision time
    real cmp_offset;
    real cmp_delay_ns;

    // noise at the thevenin source, third-order term and limit at the output
    real noise_density;
    real k3;
    real v_limit;
    int  seed;

    real noise_gain;

    function automatic real argument(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("popmix_model: no +%s", name);
            $finish(1);
        end
        return value;
    endfunction

    initial begin
        k_mix         = argument("k_mix");
        r_mix         = argument("r_mix");
        q_port        = argument("q_port");
        rf_diff       = argument("rf_diff");
        cf_diff       = argument("cf_diff");
        c_node        = argument("c_node");
        a0            = argument("a0");
        tau_zero      = argument("tau_zero");
        tau_one       = argument("tau_one");
        tau_two       = argument("tau_two");
        offset        = argument("offset");
        dac_code0     = argument("dac_code0");
        foreach (dac_bit[k])
            dac_bit[k] = argument($sformatf("dac_bit%0d", k));
        cmp_offset    = argument("cmp_offset");
        cmp_delay_ns  = argument("cmp_delay_ns");
        noise_density = argument("noise_density");
        k3            = argument("k3");
        v_limit       = argument("v_limit");
        seed          = int'(argument("seed"));
        noise_gain    = (1.0 + rf_diff / r_mix) / (1.0 + (1.0 + rf_diff / r_mix) / a0);
    end

    function automatic real dac_current(input logic [5:0] code);
        real current = dac_code0;
        for (int k = 0; k < 6; k++)
            if (code[k])
                current += dac_bit[k];
        return current / 2.0;
    endfunction

    // node x is bbp - bbn. kcl at x with backward euler, the ota written as vout = alpha - beta * vx
    real vx = 0.0;
    real lag_one = 0.0;
    real linear = 0.0;
    real thevenin;
    real h;

    always #(STEP_NS) begin
        real u1, a1, b1, a2, b2, a3, b3, g_total, source;
        h = STEP_NS * 1e-9;
        thevenin = k_mix * emf + noise_density * $sqrt(0.5 / h) * $dist_normal(seed, 0, 1000) / 1000.0;

        // first pole: lag_one = (lag_one' + (h / tau_one) a0 (vx + offset)) / (1 + h / tau_one)
        u1 = h / tau_one;
        a1 = (lag_one + u1 * a0 * offset) / (1.0 + u1);
        b1 = u1 * a0 / (1.0 + u1);

        // zero: lead = lag_one + tau_zero d(lag_one)/dt
        a2 = a1 + tau_zero * (a1 - lag_one) / h;
        b2 = b1 * (1.0 + tau_zero / h);

        // second pole, none where tau_two is zero
        if (tau_two > 0.0) begin
            a3 = (linear + (h / tau_two) * a2) / (1.0 + h / tau_two);
            b3 = (h / tau_two) * b2 / (1.0 + h / tau_two);
        end else begin
            a3 = a2;
            b3 = b2;
        end

        // c_node dvx/dt = (thevenin - vx) / r_mix - (vout + vx) / rf_diff - cf_diff d(vout + vx)/dt + i_dac
        source = thevenin / r_mix + dac_current(trim) + (c_node * vx + cf_diff * (linear + vx - a3)) / h
                 - a3 / rf_diff;
        g_total = 1.0 / r_mix + (c_node + cf_diff * (1.0 + b3)) / h + (1.0 + b3) / rf_diff;
        vx = source / g_total;

        lag_one = a1 + b1 * vx;
        linear = a3 + b3 * vx;
        vout = linear + k3 * linear * linear * linear;
        if (vout > v_limit)
            vout = v_limit;
        else if (vout < -v_limit)
            vout = -v_limit;
        vport = q_port * emf + RA * (k_mix / r_mix) * vx;
    end

    // strobed comparator, decided cmp_delay_ns after the rising edge
    always @(posedge cmp_clk)
        cmp <= #(cmp_delay_ns) (vout > cmp_offset);

endmodule
