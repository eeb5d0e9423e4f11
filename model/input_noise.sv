// =============================================================================
// input_noise.sv  input-referred thermal noise of Rin and OTA1
// =============================================================================

`timescale 1ns / 1fs

module input_noise (
    input  logic       draw,    // toggles at the start of each step
    input  logic [1:0] part,    // which step length is being taken
    output real        vout     // differential noise, held over the step
);

    real    density = 2.6e-8;   // V/sqrt(Hz), one-sided, differential
    integer seed    = 1;
    real    step_s [0:2];
    real    sigma  [0:2];       // for each step length

    initial begin
        for (int n = 0; n < 3; n++) begin
            step_s[n] = 0.0;
            sigma[n]  = 0.0;
        end
        vout = 0.0;
    end

    task configure(input real volts_per_root_hz, input integer start_seed);
        density = volts_per_root_hz;
        seed    = start_seed;
        prepare();
    endtask

    task set_steps(input real whole_s, input real first_s, input real second_s);
        step_s[0] = whole_s;
        step_s[1] = first_s;
        step_s[2] = second_s;
        prepare();
    endtask

    // A sample held over a step h is white to 1 / (2 h), so its variance is
    // density^2 / (2 h). dist_normal returns an integer, hence the 1e6 scale.
    task prepare();
        for (int p = 0; p < 3; p++)
            sigma[p] = step_s[p] > 0.0 ? 1.0e-6 * density / $sqrt(2.0 * step_s[p]) : 0.0;
    endtask

    always @(draw) vout = sigma[part] * $dist_normal(seed, 0, 1000000);

endmodule
