// whilog envelope model: amplitudes in, VMAG out, for long amplitude sweeps

`include "constants.vams"
`include "disciplines.vams"

module whilog(ampa, ampb, vmag, vmid);
    inout ampa, ampb, vmag, vmid;
    electrical ampa, ampb, vmag, vmid, x;

    // stage gains at 455 kHz, each from its input to its output in the chain
    parameter real gain1 = 3.16 from (1:inf);
    parameter real gain2 = 3.16 from (1:inf);
    parameter real gain3 = 3.16 from (1:inf);
    parameter real gain4 = 3.16 from (1:inf);
    parameter real gain5 = 3.16 from (1:inf);
    parameter real gain6 = 3.16 from (1:inf);
    parameter real gain7 = 3.16 from (1:inf);
    parameter real gain8 = 3.16 from (1:inf);

    // clip levels, peak differential: stage 1, stage 2, and the standard stage of 3 to 8
    parameter real clip1 = 0.3 from (0:inf);
    parameter real clip2 = 0.3 from (0:inf);
    parameter real clip = 0.3 from (0:inf);

    // coupling losses: source to the coupled input, and the couplings before stages 3, 5 and 7
    parameter real couple_in = 1 from (0:1];
    parameter real couple3 = 0.93 from (0:1];
    parameter real couple5 = 0.93 from (0:1];
    parameter real couple7 = 0.93 from (0:1];

    // rectifier: zero-input current, the pairs' tail current and slope voltage (DC law), and the
    // full-scale current behind a limited stage
    parameter real i_zero = 1.7e-6 from (0:inf);
    parameter real i_tail = 8e-6 from (0:inf);
    parameter real v_pair = 0.04 from (0:inf);
    parameter real i_full = 7.7e-6 from (0:inf);

    // subtractor: mirror ratio, R_out, and the two filter resistors in series
    parameter real mirror = 1 from (0:inf);
    parameter real r_out = 15e3 from (0:inf);
    parameter real r_filter = 120e3 from [0:inf);
    parameter real v_mid = 1.05;

    // input-referred rms noise at the taps
    parameter real sigma = 10e-6 from (0:inf);

    real sum_a, sum_b;

    // Mean current of the two unbalanced pairs (ratio k, from the zero-input current) with crossed
    // inputs over one sine of peak a, at 32 points of a quarter wave; the law is even in the input.
    analog function real pair_mean;
        input a, i_zero, i_tail, v_pair;
        real a, i_zero, i_tail, v_pair;
        real k, v, total;
        integer j;
        begin
            k = 2 * i_tail / i_zero - 1;
            total = 0;
            for (j = 0; j < 32; j = j + 1) begin
                v = a * sin(`M_PI * (j + 0.5) / 64);
                total = total + i_tail * (1 / (1 + k * exp(v / v_pair)) + 1 / (1 + k * exp(-v / v_pair)));
            end
            pair_mean = total / 32;
        end
    endfunction

    // A limited wave is squarer than a sine of the same peak, so the sine law is scaled to reach the
    // full-scale current measured behind a limited stage at the clip level.
    analog function real rectifier;
        input a, clip, i_zero, i_tail, v_pair, i_full;
        real a, clip, i_zero, i_tail, v_pair, i_full;
        begin
            rectifier = i_zero + (i_full - i_zero) * (pair_mean(a, i_zero, i_tail, v_pair) - i_zero)
                / (pair_mean(clip, i_zero, i_tail, v_pair) - i_zero);
        end
    endfunction

    // one limiting stage, peak in to peak out
    analog function real limiter;
        input a, gain, clip;
        real a, gain, clip;
        begin
            limiter = clip * tanh(gain * a / clip);
        end
    endfunction

    // one channel: the noise adds in power at the input, then nine taps on the limiting chain
    analog function real channel;
        input amplitude, gain1, gain2, gain3, gain4, gain5, gain6, gain7, gain8, clip1, clip2, clip,
            couple_in, couple3, couple5, couple7, sigma, i_zero, i_tail, v_pair, i_full;
        real amplitude, gain1, gain2, gain3, gain4, gain5, gain6, gain7, gain8, clip1, clip2, clip,
            couple_in, couple3, couple5, couple7, sigma, i_zero, i_tail, v_pair, i_full;
        real t0, s1, s2, t2, s3, s4, t4, s5, s6, t6, s7, s8;
        begin
            t0 = couple_in * sqrt(amplitude * amplitude + 2 * sigma * sigma);
            s1 = limiter(t0, gain1, clip1);
            s2 = limiter(s1, gain2, clip2);
            t2 = couple3 * s2;
            s3 = limiter(t2, gain3, clip);
            s4 = limiter(s3, gain4, clip);
            t4 = couple5 * s4;
            s5 = limiter(t4, gain5, clip);
            s6 = limiter(s5, gain6, clip);
            t6 = couple7 * s6;
            s7 = limiter(t6, gain7, clip);
            s8 = limiter(s7, gain8, clip);
            channel = rectifier(t0, clip, i_zero, i_tail, v_pair, i_full) + rectifier(s1, clip, i_zero, i_tail, v_pair, i_full)
                + rectifier(t2, clip, i_zero, i_tail, v_pair, i_full) + rectifier(s3, clip, i_zero, i_tail, v_pair, i_full)
                + rectifier(t4, clip, i_zero, i_tail, v_pair, i_full) + rectifier(s5, clip, i_zero, i_tail, v_pair, i_full)
                + rectifier(t6, clip, i_zero, i_tail, v_pair, i_full) + rectifier(s7, clip, i_zero, i_tail, v_pair, i_full)
                + rectifier(s8, clip, i_zero, i_tail, v_pair, i_full);
        end
    endfunction

    analog begin
        sum_a = channel(abs(V(ampa)), gain1, gain2, gain3, gain4, gain5, gain6, gain7, gain8, clip1, clip2, clip,
            couple_in, couple3, couple5, couple7, sigma, i_zero, i_tail, v_pair, i_full);
        sum_b = channel(abs(V(ampb)), gain1, gain2, gain3, gain4, gain5, gain6, gain7, gain8, clip1, clip2, clip,
            couple_in, couple3, couple5, couple7, sigma, i_zero, i_tail, v_pair, i_full);

        // VMID held; the mirror's copy of A's sum goes into X, B's sum leaves it
        V(vmid) <+ v_mid;
        I(vmid, x) <+ mirror * sum_a - sum_b;
        I(x, vmid) <+ V(x, vmid) / r_out;
        I(x, vmag) <+ V(x, vmag) / r_filter;
    end
endmodule
