// Funistim behavioural model

`include "disciplines.vams"
`include "constants.vams"

module funistim_model(VDD, VDDL, VSS, code0, code1, code2, code3, code4, code5, code6, code7, code8, code9,
                      en, dir, trim0, trim1, trim2, trim3, trim4, trim5, ELA, ELB);
    inout VDD, VDDL, VSS, ELA, ELB;
    input code0, code1, code2, code3, code4, code5, code6, code7, code8, code9;
    input en, dir, trim0, trim1, trim2, trim3, trim4, trim5;
    electrical VDD, VDDL, VSS, ELA, ELB;
    electrical code0, code1, code2, code3, code4, code5, code6, code7, code8, code9;
    electrical en, dir, trim0, trim1, trim2, trim3, trim4, trim5;
    electrical level;

    // DAC output step of each bit, V
    parameter real w0 = 3.2258e-3;
    parameter real w1 = 6.4516e-3;
    parameter real w2 = 12.903e-3;
    parameter real w3 = 25.806e-3;
    parameter real w4 = 51.613e-3;
    parameter real w5 = 0.10323;
    parameter real w6 = 0.20645;
    parameter real w7 = 0.41290;
    parameter real w8 = 0.82581;
    parameter real w9 = 1.6516;

    // V-I transconductance at trim_ref, A/V, and offset at the DAC output, V
    parameter real gain = 60.6e-6 from (0:inf);
    parameter real offset = 0.0;

    // Sense string: the tap of trim code k has base + span - k units below it
    parameter real trim_ref = 32;
    parameter real string_base = 128 from (0:inf);
    parameter real string_span = 63 from [0:inf);

    // Terminal voltage where the current has fallen by 1%, at the supply compliance_vdd
    parameter real compliance = 4.0;
    parameter real compliance_vdd = 5.0 from (0:inf);
    parameter real compliance_width = 0.05 from (0:inf);

    parameter real pole = 300e-9 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);
    parameter real leak = 1e-9 from [0:inf);

    real threshold, code_level, trim_code, g, sign, enable, terminal, knee, limit, current;

    analog function real bit;
        input v, threshold, width;
        real v, threshold, width;
        begin
            bit = 0.5 * (1.0 + tanh((v - threshold) / width));
        end
    endfunction

    analog begin
        threshold = 0.5 * V(VDDL, VSS);

        // Sum the weights of the set code bits
        code_level = w0 * bit(V(code0, VSS), threshold, logic_width)
                   + w1 * bit(V(code1, VSS), threshold, logic_width)
                   + w2 * bit(V(code2, VSS), threshold, logic_width)
                   + w3 * bit(V(code3, VSS), threshold, logic_width)
                   + w4 * bit(V(code4, VSS), threshold, logic_width)
                   + w5 * bit(V(code5, VSS), threshold, logic_width)
                   + w6 * bit(V(code6, VSS), threshold, logic_width)
                   + w7 * bit(V(code7, VSS), threshold, logic_width)
                   + w8 * bit(V(code8, VSS), threshold, logic_width)
                   + w9 * bit(V(code9, VSS), threshold, logic_width);

        // Scale the gain with the sense string below the selected tap
        trim_code = bit(V(trim0, VSS), threshold, logic_width)
                  + 2 * bit(V(trim1, VSS), threshold, logic_width)
                  + 4 * bit(V(trim2, VSS), threshold, logic_width)
                  + 8 * bit(V(trim3, VSS), threshold, logic_width)
                  + 16 * bit(V(trim4, VSS), threshold, logic_width)
                  + 32 * bit(V(trim5, VSS), threshold, logic_width);
        g = gain * (string_base + string_span - trim_ref) / (string_base + string_span - trim_code);

        enable = bit(V(en, VSS), threshold, logic_width);
        sign = 2.0 * bit(V(dir, VSS), threshold, logic_width) - 1.0;

        // Settle the DAC-level signal through one pole
        I(level) <+ V(level) - enable * sign * (code_level + offset);
        I(level) <+ pole * ddt(V(level));

        // Limit the current where the driven terminal nears the supply. The logistic
        // falls by 1% at compliance, which moves with VDD.
        terminal = sign * V(ELA, ELB);
        knee = compliance + V(VDD, VSS) - compliance_vdd + compliance_width * ln(99.0);
        limit = 0.5 * (1.0 - tanh(0.5 * (terminal - knee) / compliance_width));
        current = g * V(level) * limit;

        // Source the current out of ELA and back into ELB
        I(ELA, ELB) <+ -current;
        I(ELA, VSS) <+ leak * V(ELA, VSS);
        I(ELB, VSS) <+ leak * V(ELB, VSS);
    end
endmodule
