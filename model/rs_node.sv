// =============================================================================
// rs_node.sv  quantizer input node behind Rs with the ELD DAC
// =============================================================================

`timescale 1ns / 1fs

module rs_node (
    input  logic       go,      // toggles at the end of each step
    input  logic [1:0] part,    // which step length is being taken
    input  real        vin,     // second integrator output, held over the step
    input  real        idac,    // ELD current into the positive node less the negative
    output real        vout,    // differential node voltage at the end of the step
    output real        vmean,   // its mean over the step
    output logic       done
);

    real rs_ohm = 4.0e3;        // per side
    real cq_f   = 0.22e-12;     // per side
    real step_s [0:2];

    // Cq dv/dt = (vin - v) / Rs + idac, exact over a held step
    localparam int NODE = 0, START = 1, TARGET = 2, DRIVE = 3;

    real x     [0:3];
    real decay [0:2];           // for each step length
    real k     [0:0];           // for the step being taken

    initial begin
        for (int n = 0; n < 4; n++) x[n] = 0.0;
        for (int n = 0; n < 3; n++) step_s[n] = 0.0;
        vout  = 0.0;
        vmean = 0.0;
        done  = 1'b0;
    end

    task configure(input real rs, input real cq);
        rs_ohm = rs;
        cq_f   = cq;
        prepare();
    endtask

    task set_steps(input real whole_s, input real first_s, input real second_s);
        step_s[0] = whole_s;
        step_s[1] = first_s;
        step_s[2] = second_s;
        prepare();
    endtask

    task prepare();
        for (int p = 0; p < 3; p++) decay[p] = $exp(-step_s[p] / (rs_ohm * cq_f));
        k[0]     = decay[part];
        x[DRIVE] = rs_ohm * idac;
    endtask

    always @(part) k[0] = decay[part];

    always @(idac) x[DRIVE] = rs_ohm * idac;

    always @(go) begin
        x[START]  = x[NODE];
        x[TARGET] = vin + x[DRIVE];
        x[NODE]   = x[TARGET] + (x[NODE] - x[TARGET]) * k[0];
        vout      = x[NODE];
        vmean     = 0.5 * (x[START] + x[NODE]);
        done      = ~done;
    end

endmodule
