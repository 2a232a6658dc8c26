// HUTIN analog core model

`timescale 1ns/1ps

module hutin_core #(
    // Defaults are the typical corner's, from the model bench with every analog cell extracted

    // Integrator, from its packet frames
    parameter real CF         = 1.2834e-12,    // F, one for both sides, their packets averaged
    parameter real VOS        = -22.4e-6,      // V, differential output at the strobe with no charge
    parameter real VOCM_ERROR = 0.406e-3,      // V, output common mode at the strobe less vocm

    // Loop
    parameter real A0         = 637.5,         // OTA gain at 10 kHz with the integrator load
    parameter real BETA       = 0.6021,        // feedback factor
    parameter real TAU        = 1.211e-9,      // s, closed-loop time constant, 1/(2 pi f_c)

    // Comparator alone
    parameter real CMP_OFFSET = 0.410e-3,      // V, flip of vout - vth at a zero threshold
    parameter real CMP_CM     = 0.0078,        // 1/V, flip shift per vth times the common-mode gap

    // Integration step of the model
    parameter real STEP_NS    = 0.01
) (
    input  logic rst,
    input  logic strobe,
    input  real  icolp,
    input  real  icoln,
    input  real  vocm,
    input  real  vthp,
    input  real  vthn,
    output real  outp,
    output real  outn,
    output logic cmp
);

    // Closed-loop gain of the integrator
    localparam real G = 1.0 / (1.0 + 1.0 / (A0 * BETA));

    real charge = 0.0;
    real vout = 0.0;
    real settled = 0.0;
    real vcm;
    real vth;
    real gap;

    // Plates at vocm and vcmi in reset, VOS left on release
    always @(rst)
        if (rst) begin
            charge = 0.0;
            vout   = 0.0;
        end else begin
            charge = 0.0;
            vout   = VOS;
        end

    // Integrate the column's current and follow it with the loop's lag
    // vout = G (Qp - Qn)/Cf + VOS, reached through exp(-t/TAU).
    always #(STEP_NS) begin
        if (!rst) begin
            charge  = charge + (icolp - icoln) * STEP_NS * 1e-9;
            settled = G * charge / CF + VOS;
            vout    = settled + (vout - settled) * $exp(-STEP_NS * 1e-9 / TAU);
        end
    end

    // Outputs about the common mode that the CMFB holds
    assign vcm  = vocm + VOCM_ERROR;
    assign outp = vcm + vout / 2.0;
    assign outn = vcm - vout / 2.0;

    // Decide at the strobe, and hold the decision in the SR latch
    // The comparator subtracts the threshold on its capacitors, so its flip
    // moves only by its offset and by CMP_CM vth times the common-mode gap.
    always @(posedge strobe) begin
        vth = vthp - vthn;
        gap = vcm - (vthp + vthn) / 2.0;
        cmp <= (vout - vth) > CMP_OFFSET + CMP_CM * vth * gap;
    end

endmodule
