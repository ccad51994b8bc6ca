// Kitwell LNA behavioural model
`include "disciplines.vams"
`include "constants.vams"

module kitwell_lna(rfin, rfout, en, iref, vdd, vss);
    inout rfin, rfout, en, iref, vdd, vss;
    electrical rfin, rfout, en, iref, vdd, vss;
    electrical noisy, gate, first, second, state;
    branch (first, vss) choke;

    // input network
    parameter real r_in = 10.0 from (0:inf);
    parameter real l_in = 1.0e-9 from [0:inf);
    parameter real c_in = 1.0e-12 from (0:inf);
    parameter real noise_in = 0.0 from [0:inf);

    // gain chain
    parameter real gm = 0.1 from (0:inf);
    parameter real cubic = 0.0;
    parameter real r_first = 100.0 from (0:inf);
    parameter real f_first = 6.0e9 from (0:inf);
    parameter real q_first = 1.0 from (0:inf);
    parameter real gain_second = 1.0;
    parameter real cubic_second = 0.0;
    parameter real f_second = 10.0e9 from (0:inf);
    parameter real gain_out = 1.0;
    parameter real cubic_out = 0.0;
    parameter real r_out = 50.0 from (0:inf);

    // bias state and supply
    parameter real tau_on = 5.0e-9 from (0:inf);
    parameter real tau_off = 5.0e-9 from (0:inf);
    parameter real en_width = 0.02 from (0:inf);
    parameter real i_active = 0.02 from [0:inf);
    parameter real i_down = 1.0e-6 from [0:inf);
    parameter real r_iref = 5.0e3 from (0:inf);
    parameter real c_en = 5.0e-15 from [0:inf);

    localparam real r_second = 1.0e3;
    real c_first, l_first, c_second, enabled, tau, bias, drive, middle, swing;

    // One stage's compression is its fitted x + c x^3 up to the peak at x = sqrt(-1 / (3 c)),
    // held at that peak beyond it, so the stage keeps its slope and cubic and never folds back.
    // A tanh with the same cubic adds a fifth-order term that pulls the two-tone slope at
    // ss_cold below 2.7. A zero or positive cubic has no peak and leaves the stage linear.
    analog function real compressed;
        input x, cubic;
        real x, cubic, peak;
        begin
            compressed = x;
            if (cubic < 0.0) begin
                peak = sqrt(-1.0 / (3.0 * cubic));
                if (abs(x) < peak)
                    compressed = x + cubic * x * x * x;
                else
                    compressed = x > 0.0 ? 2.0 * peak / 3.0 : -2.0 * peak / 3.0;
            end
        end
    endfunction

    analog begin
        c_first = q_first / (`M_TWO_PI * f_first * r_first);
        l_first = r_first / (`M_TWO_PI * f_first * q_first);
        c_second = 1.0 / (`M_TWO_PI * f_second * r_second);

        // bias state
        enabled = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_width));
        tau = tau_off + (tau_on - tau_off) * enabled;
        bias = V(state);
        I(state) <+ ddt(V(state)) + (V(state) - enabled) / tau;

        // input network
        V(rfin, noisy) <+ white_noise(noise_in, "input");
        V(noisy, gate) <+ r_in * I(noisy, gate) + l_in * ddt(I(noisy, gate));
        I(gate, vss) <+ c_in * ddt(V(gate, vss));

        // transconductance with compression
        drive = V(gate, vss);
        I(first, vss) <+ bias * gm * compressed(drive, cubic);

        // band poles
        I(first, vss) <+ V(first, vss) / r_first + c_first * ddt(V(first, vss));
        V(choke) <+ l_first * ddt(I(choke));
        middle = V(first, vss);
        I(second, vss) <+ -gain_second / r_second * compressed(middle, cubic_second);
        I(second, vss) <+ V(second, vss) / r_second + c_second * ddt(V(second, vss));

        // follower with compression
        swing = V(second, vss);
        I(rfout, vss) <+ (V(rfout, vss) - gain_out * compressed(swing, cubic_out)) / r_out;

        // supply, reference and enable pins
        I(vdd, vss) <+ i_down + (i_active - i_down) * bias;
        I(iref, vss) <+ V(iref, vss) / r_iref;
        I(en, vss) <+ c_en * ddt(V(en, vss));
    end
endmodule
