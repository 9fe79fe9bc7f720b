// rustle envelope model

`include "disciplines.vams"
`include "constants.vams"

module mood(emf, offset, amplitude, phase, det, bb);
    inout emf, offset, amplitude, phase, det, bb;
    electrical emf, offset, amplitude, phase, det, bb;

    // Hold each state on an internal node
    electrical a_state, phi_state, det_state, low1_state, low2_state, high_state;

    // Oscillator, f0 in Hz, a0 and r differential in V and ohm
    parameter real f0 = 2.4e9 from (0:inf);
    parameter real q = 10 from (0:inf);
    parameter real r = 1200 from (0:inf);
    parameter real a0 = 0.5 from (0:inf);
    parameter real k = 1 from (0:inf);
    parameter real phi_start = `M_PI / 2;

    // Injection in A/V of source EMF, differential
    parameter real g_inj = 1e-3 from [0:inf);

    // Detector curve around a0 in V, V/V and V/V^2, and its pole in s
    parameter real d0 = 0.6;
    parameter real d1 = 0.1;
    parameter real d2 = 0;
    parameter real tau_d = 40e-9 from (0:inf);

    // Baseband: midband gain, corners in Hz, output levels in V
    parameter real gain = 30;
    parameter real f_low1 = 3e3 from (0:inf);
    parameter real f_low2 = 3e3 from (0:inf);
    parameter real f_high = 30e6 from (0:inf);
    parameter real bb_q = 0.6;
    parameter real bb_high = 1.0;
    parameter real bb_low = 0.1;

    // Scale of the states: 1 mS on a voltage state, 1 A per rad/ns on the phase
    localparam real gs = 1e-3;
    localparam real ns = 1e-9;

    // Phase leak of 1 s, which only fixes phi at the operating point
    localparam real leak = 1.0;

    real half_bandwidth, offset_rad, start, amp, phi, injected, drive, phase_rate;
    real curve, x, low1, low2, y, out;

    analog begin
        half_bandwidth = `M_TWO_PI * f0 / (2 * q);

        // Turn the carrier offset on after the operating point
        // The free-running phase has no operating point under an offset,
        // so the offset starts with a 1 ps rise at time zero.
        start = 1 - exp(-$abstime / 1e-12);
        offset_rad = `M_TWO_PI * 1e6 * V(offset) * start;

        // Take the injected differential current
        // The amplitude is bounded below only where it divides.
        amp = max(V(a_state), 1e-3 * a0);
        phi = V(phi_state);
        injected = g_inj * V(emf);

        // Integrate dA/dt = (w0/2Q) (R I1(A) - A + R Ii cos phi)
        drive = -k * (V(a_state) - a0) + r * injected * cos(phi);
        I(a_state) <+ gs * ns * (ddt(V(a_state)) - half_bandwidth * drive);

        // Integrate dphi/dt = (w0 - wc) - (w0/2Q) (R Ii / A) sin phi
        phase_rate = -offset_rad - half_bandwidth * r * injected / amp * sin(phi);
        I(phi_state) <+ ns * (ddt(V(phi_state)) - phase_rate + (phi - phi_start) / leak);

        // Filter the detector curve, tau_d d(det)/dt = D(A) - det
        curve = d0 + d1 * (V(a_state) - a0) + d2 * (V(a_state) - a0) * (V(a_state) - a0);
        I(det_state) <+ gs * (tau_d * ddt(V(det_state)) + V(det_state) - curve);

        // Pass the detector's step from its quiescent level through two high-pass corners
        x = V(det_state) - d0;
        I(low1_state) <+ gs * (ddt(V(low1_state)) / (`M_TWO_PI * f_low1) + V(low1_state) - x);
        low1 = x - V(low1_state);
        I(low2_state) <+ gs * (ddt(V(low2_state)) / (`M_TWO_PI * f_low2) + V(low2_state) - low1);
        low2 = low1 - V(low2_state);

        // Apply the midband gain and the upper corner
        I(high_state) <+ gs * (ddt(V(high_state)) / (`M_TWO_PI * f_high) + V(high_state) - gain * low2);
        y = V(high_state);

        // Hold the output smoothly within the range the transistors reach
        if (y > 0)
            out = bb_q + (bb_high - bb_q) * tanh(y / (bb_high - bb_q));
        else
            out = bb_q + (bb_q - bb_low) * tanh(y / (bb_q - bb_low));

        // Drive the outputs
        V(amplitude) <+ V(a_state);
        V(phase) <+ V(phi_state);
        V(det) <+ V(det_state);
        V(bb) <+ out;
    end
endmodule
