// divotpa behavioural model

`include "constants.vams"
`include "disciplines.vams"

// The compression acts on the envelope of the input, taken from the input and
// its quadrature, V(quad) = (dV(RFIN)/dt) / omega. For a tone at the carrier,
// V(RFIN)^2 + V(quad)^2 is the squared amplitude at every instant, with no
// ripple, so the gain carries no carrier-rate modulation and the single-tone
// AM-AM is exactly the Rapp curve. A first-order filter of tau_env sets the
// envelope bandwidth. The same quadrature rotates the output by the
// small-signal phase. A rectifier and filter would leave a ripple at twice the
// carrier on the gain, and a memoryless compression would need the Rapp
// curve's describing function inverted, so neither is used.
//
// Every parameter is taken at one corner from short runs of the transistor
// circuit in the testbench fixture (50 ohm source and load), none of them at
// the P1dB knee:
//
//   gain_db, phase_deg   AC run at the carrier
//   psat_dbm             12 ns transient at +7 dBm available input, the top of the
//                        power sweep, 5.5 to 7.5 dB into compression
//   smooth               Rapp fit to 12 ns levels whose linear output would lie
//                        6 dB and 0 dB below psat_dbm, the 0 dB level entered
//                        from the +7 dBm drive
//   tau_bias             wake transient, PD release with a -10 dBm tone, whose
//                        1 dB wake time is 2.22 tau_bias
//   idd_on, idd_off,     idle transient, no RF, PD high then low
//   r_ibias
//
// The gain never rises above its small-signal value before it compresses at
// any corner, so the model carries no expansion term. It has no AM-PM term
// either. At tt the transistors' phase rises by 12 degrees towards P1dB and
// falls to 4 degrees below its small-signal value at +7 dBm, a hump that a
// single term with the Rapp curve's knee cannot follow.

module divotpa(RFIN, RFOUT, PD, IBIAS, VDD, VSS);
    inout RFIN, RFOUT, PD, IBIAS, VDD, VSS;
    electrical RFIN, RFOUT, PD, IBIAS, VDD, VSS;
    electrical quad, env, bias;

    // Ports
    parameter real freq = 2.45e9 from (0:inf);       // carrier, Hz
    parameter real r_in = 50 from (0:inf);           // input resistance, ohm
    parameter real r_out = 50 from (0:inf);          // output resistance and rated load, ohm

    // AM-AM
    parameter real gain_db = 13.0;                   // small-signal V(RFOUT)/V(RFIN) into r_out, dB
    parameter real psat_dbm = 14.0;                  // saturated output into r_out, dBm
    parameter real smooth = 1.5 from (0:inf);        // Rapp smoothness p, no unit
    parameter real tau_env = 1e-9 from (0:inf);      // envelope filter, s

    // Phase
    parameter real phase_deg = 0.0;                  // phase of V(RFOUT) on V(RFIN), degree

    // Bias and supply
    parameter real tau_bias = 20e-9 from (0:inf);    // bias state after a PD edge, s
    parameter real idd_on = 12e-3 from [0:inf);      // VDD current with PD low, A
    parameter real idd_off = 1e-6;                   // VDD current with PD high, A
    parameter real r_ibias = 20e3 from (0:inf);      // V(IBIAS) / I(IBIAS) with PD low, ohm
    parameter real g_ibias_off = 1e-9 from (0:inf);  // IBIAS leakage with PD high, S
    parameter real pd_level = 0.5 from (0:1);        // PD threshold, fraction of V(VDD)
    parameter real pd_width = 0.02 from (0:inf);     // PD threshold width, V

    real omega, gain, asat, phi, vin, x2, compress, on, drive;

    analog begin
        omega = `M_TWO_PI * freq;
        gain = pow(10, gain_db / 20);
        asat = sqrt(2 * r_out * 1e-3 * pow(10, psat_dbm / 10));
        phi = phase_deg * `M_PI / 180;
        vin = V(RFIN, VSS);

        // Input termination
        I(RFIN, VSS) <+ vin / r_in;

        // Quadrature and filtered squared amplitude of the input
        I(quad) <+ V(quad) - ddt(vin) / omega;
        I(env) <+ V(env) - (vin * vin + V(quad) * V(quad)) + ddt(tau_env * V(env));

        // Rapp compression, x = gain * amplitude / asat
        // The floor on x^2 keeps the slope of x^2p finite at no drive for p < 1.
        x2 = max(gain * gain * V(env) / (asat * asat), 0);
        compress = pow(1 + pow(x2 + 1e-12, smooth), -0.5 / smooth);

        // Bias state, first order towards PD low
        on = 0.5 * (1 - tanh((V(PD, VSS) - pd_level * V(VDD, VSS)) / pd_width));
        I(bias) <+ V(bias) - on + ddt(tau_bias * V(bias));

        // Output behind r_out, twice the matched output open-circuit
        drive = 2 * V(bias) * gain * compress * (cos(phi) * vin + sin(phi) * V(quad));
        I(RFOUT, VSS) <+ (V(RFOUT, VSS) - drive) / r_out;

        // Supply and bias current
        I(VDD, VSS) <+ idd_off + V(bias) * (idd_on - idd_off);
        I(IBIAS, VSS) <+ V(IBIAS, VSS) * (V(bias) / r_ibias + g_ibias_off);
    end
endmodule
