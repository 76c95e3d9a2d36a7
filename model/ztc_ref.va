// Output current of the ZTC bias reference against temperature.

`include "disciplines.vams"

module ztc_ref(out, vss);
    inout out, vss;
    electrical out, vss;

    // ZTC DEVICE
    // Filanovsky and Najafizadeh, "Zeroing in On a Zero-Temperature Coefficient Point",
    // Section II, equation 6
    parameter real vgsf = 0.8 from (0:inf);         // V, gate-source voltage at the ZTC point
    parameter real alpha = -1e-3 from (-inf:0);     // V/K, threshold coefficient
    parameter real idf = 3e-6 from (0:inf);         // A, ZTC current at tnom
    parameter real m = 2 from [0:4];                // mobility exponent
    parameter real tnom = 300.15 from (0:inf);      // K

    // RESISTOR PAIR
    parameter real r0 = 100e3 from (0:inf);         // Ohm at tnom
    parameter real tc1 = 0;                         // 1/K
    parameter real tc2 = 0;                         // 1/K^2

    // TRIM
    // binary segments of ztc_res, each code one step of r0 below the last
    parameter integer code = 71 from [0:127];       // loaded code
    parameter integer code0 = 71 from [0:127];      // reset code, which gives r0
    parameter real step = 3.535e-3 from [0:0.01];   // resistance per code over r0

    // CORE TO OUTPUT
    // output leg, reference diode and sink of one output in one range
    parameter real g0 = 1 from (0:inf);
    parameter real g1 = 0;                          // 1/K
    parameter real g2 = 0;                          // 1/K^2

    real tk, dt, r, idft, b, c, sqrt_i, icore, gain;

    analog begin
        tk = $temperature;
        dt = tk - tnom;
        r = r0 * (1 - step * (code - code0)) * (1 + tc1 * dt + tc2 * dt * dt);
        idft = idf * pow(tk / tnom, 2 - m);

        // The loop solves I r = vgsf + alpha tk (1 - sqrt(I / idft)), a quadratic in
        // sqrt(I). Its positive root is the running state; the loop's other state,
        // I = 0, is left to the start-up circuit.
        b = -alpha * tk / sqrt(idft);
        c = vgsf + alpha * tk;
        sqrt_i = (b + sqrt(b * b + 4 * r * c)) / (2 * r);
        icore = sqrt_i * sqrt_i;

        gain = g0 * (1 + g1 * dt + g2 * dt * dt);
        I(out, vss) <+ gain * icore;
    end
endmodule
