// =============================================================================
// integrator.sv  active-RC integrator with a one-pole OTA
// =============================================================================

`timescale 1ns / 1fs

module integrator (
    input  logic       go,      // toggles at the end of each step
    input  logic [1:0] part,    // which step length is being taken
    input  real        vin,     // differential input, held over the step
    input  real        tone_sin, // a sin(w t) of the input tone at the start of the step
    input  real        tone_cos, // a cos(w t) of the same
    input  real        idac,    // DAC current into the positive virtual ground less the negative
    output real        vout,    // differential output at the end of the step
    output real        vmean,   // mean output over the step
    output logic       done
);

    // -------------------------------------------------------------------------
    // Element values, per side
    // -------------------------------------------------------------------------
    real r_ohm   = 20.0e3;
    real c_f     = 4.2e-12;
    real dc_gain = 3000.0;
    real ugbw_hz = 90.0e6;
    real swing_v = 0.45;        // largest excursion of one side from VCM
    real tone_w  = 0.0;         // angular frequency of the input tone
    real step_s [0:2];          // the step lengths in use

    // -------------------------------------------------------------------------
    // State and step coefficients
    // -------------------------------------------------------------------------
    // The hot values live in arrays, which Icarus reads far faster than real
    // scalars or real ports.
    localparam int CAP = 0, OUT = 1, START = 2, NEXT = 3, IN = 4, CURRENT = 5, SIN = 6, COS = 7;
    localparam int A11 = 0, A12 = 1, A21 = 2, A22 = 3, B1 = 4, B2 = 5, B1R = 6, B2R = 7, LIMIT = 8;
    localparam int W1S = 9, W1C = 10, W2S = 11, W2C = 12;
    localparam int COUNT = 13;

    real x   [0:7];             // across C (output plus virtual ground), output, scratch, inputs
    real k   [0:COUNT-1];       // for the step being taken
    real set [0:3*COUNT-1];     // for each step length

    initial begin
        for (int n = 0; n < 8; n++) x[n] = 0.0;
        for (int n = 0; n < 3; n++) step_s[n] = 0.0;
        vout  = 0.0;
        vmean = 0.0;
        done  = 1'b0;
    end

    task configure(input real r, input real c, input real gain, input real ugbw, input real swing);
        r_ohm   = r;
        c_f     = c;
        dc_gain = gain;
        ugbw_hz = ugbw;
        swing_v = swing;
        prepare();
    endtask

    task set_steps(input real whole_s, input real first_s, input real second_s);
        step_s[0] = whole_s;
        step_s[1] = first_s;
        step_s[2] = second_s;
        prepare();
    endtask

    task set_tone(input real omega);
        tone_w = omega;
        prepare();
    endtask

    // (exp(s t) - 1) / s, by its series where s t is too small for exp
    function automatic real growth(input real s, input real t);
        if (s * t > -1.0e-4 && s * t < 1.0e-4)
            return t * (1.0 + s * t / 2.0 + (s * t) * (s * t) / 6.0);
        return ($exp(s * t) - 1.0) / s;
    endfunction

    // Integral over a step t of exp(s (t - u)) exp(j w u) du, which is
    // exp(s t) (exp(z t) - 1) / z with z = j w - s; real and imaginary parts
    task automatic tone_growth(input real s, input real w, input real t, output real re, output real im);
        real zr, zi, size, er, ei, nr, ni, scale;
        zr   = -s;
        zi   = w;
        size = $sqrt(zr * zr + zi * zi) * t;
        if (size < 1.0e-4) begin
            // t (1 + z t / 2 + (z t)^2 / 6), then times exp(s t)
            nr = t * (1.0 + zr * t / 2.0 + (zr * zr - zi * zi) * t * t / 6.0);
            ni = t * (zi * t / 2.0 + 2.0 * zr * zi * t * t / 6.0);
        end else begin
            er    = $exp(zr * t) * $cos(zi * t) - 1.0;
            ei    = $exp(zr * t) * $sin(zi * t);
            scale = zr * zr + zi * zi;
            nr    = (er * zr + ei * zi) / scale;
            ni    = (ei * zr - er * zi) / scale;
        end
        re = $exp(s * t) * nr;
        im = $exp(s * t) * ni;
    endtask

    // With the drive vin + R idac held over a step of length t,
    //   d cap / dt = (drive - cap + out) / RC
    //   d out / dt = w (cap - out) - w out / A          w = 2 pi ugbw
    // Both eigenvalues are real, and the step is the exact exponential of the
    // 2x2 system by Sylvester's formula. The tone a sin(w t) is integrated
    // exactly over the step as well, so steps of unequal length fold no image
    // of the clock into the band.
    task prepare();
        real t, g, w, m11, m12, m21, m22, trace, det, fast, slow, span;
        real e_fast, e_slow, g_fast, g_slow, fast_re, fast_im, slow_re, slow_im;
        int  at;
        g     = 1.0 / (r_ohm * c_f);
        w     = 2.0 * 3.14159265358979 * ugbw_hz;
        m11   = -g;
        m12   = g;
        m21   = w;
        m22   = -w * (1.0 + 1.0 / dc_gain);
        trace = m11 + m22;
        det   = m11 * m22 - m12 * m21;
        fast  = 0.5 * (trace - $sqrt(trace * trace - 4.0 * det));
        slow  = det / fast;
        span  = slow - fast;

        for (int p = 0; p < 3; p++) begin
            t      = step_s[p];
            at     = p * COUNT;
            e_fast = $exp(fast * t);
            e_slow = $exp(slow * t);
            g_fast = growth(fast, t);
            g_slow = growth(slow, t);

            set[at + A11]   = (e_slow * (m11 - fast) - e_fast * (m11 - slow)) / span;
            set[at + A12]   = (e_slow - e_fast) * m12 / span;
            set[at + A21]   = (e_slow - e_fast) * m21 / span;
            set[at + A22]   = (e_slow * (m22 - fast) - e_fast * (m22 - slow)) / span;
            set[at + B1]    = g * (g_slow * (m11 - fast) - g_fast * (m11 - slow)) / span;
            set[at + B2]    = g * (g_slow - g_fast) * m21 / span;
            set[at + B1R]   = set[at + B1] * r_ohm;
            set[at + B2R]   = set[at + B2] * r_ohm;
            set[at + LIMIT] = 2.0 * swing_v;

            // tone: the imaginary part of a exp(j w t0) times these
            tone_growth(fast, tone_w, t, fast_re, fast_im);
            tone_growth(slow, tone_w, t, slow_re, slow_im);
            set[at + W1S] = g * (slow_re * (m11 - fast) - fast_re * (m11 - slow)) / span;
            set[at + W1C] = g * (slow_im * (m11 - fast) - fast_im * (m11 - slow)) / span;
            set[at + W2S] = g * (slow_re - fast_re) * m21 / span;
            set[at + W2C] = g * (slow_im - fast_im) * m21 / span;
        end
        select();
    endtask

    task select();
        int at;
        at       = part * COUNT;
        k[A11]   = set[at + A11];
        k[A12]   = set[at + A12];
        k[A21]   = set[at + A21];
        k[A22]   = set[at + A22];
        k[B1]    = set[at + B1];
        k[B2]    = set[at + B2];
        k[B1R]   = set[at + B1R];
        k[B2R]   = set[at + B2R];
        k[LIMIT] = set[at + LIMIT];
        k[W1S]   = set[at + W1S];
        k[W1C]   = set[at + W1C];
        k[W2S]   = set[at + W2S];
        k[W2C]   = set[at + W2C];
    endtask

    always @(part) select();

    always @(idac) x[CURRENT] = idac;

    // -------------------------------------------------------------------------
    // Step
    // -------------------------------------------------------------------------
    always @(go) begin
        x[IN]    = vin;
        x[SIN]   = tone_sin;
        x[COS]   = tone_cos;
        x[START] = x[OUT];
        x[NEXT]  = k[A11] * x[CAP] + k[A12] * x[OUT] + k[B1] * x[IN] + k[B1R] * x[CURRENT]
                 + k[W1S] * x[SIN] + k[W1C] * x[COS];
        x[OUT]   = k[A21] * x[CAP] + k[A22] * x[OUT] + k[B2] * x[IN] + k[B2R] * x[CURRENT]
                 + k[W2S] * x[SIN] + k[W2C] * x[COS];
        x[CAP]   = x[NEXT];

        // output swing, both sides together
        if (x[OUT] > k[LIMIT])
            x[OUT] = k[LIMIT];
        else if (x[OUT] < -k[LIMIT])
            x[OUT] = -k[LIMIT];

        vout  = x[OUT];
        vmean = 0.5 * (x[START] + x[OUT]);
        done  = ~done;
    end

endmodule
