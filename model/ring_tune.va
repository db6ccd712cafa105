// Tuning curves of the behavioural ring: frequency from vctrl and the band bits
`include "disciplines.vams"

module ring_tune(vdd, vss, vctrl, b0, b1, b2, b3, b4, freq);
    inout vdd, vss, vctrl, b0, b1, b2, b3, b4, freq;
    electrical vdd, vss, vctrl, b0, b1, b2, b3, b4, freq;

    // vctrl of the three points measured in every band
    parameter real v_low = 0.25;
    parameter real v_middle = 0.35;
    parameter real v_high = 0.45;

    // ring frequency in Hz at v_low, v_middle and v_high, band by band
    parameter real f_low_0 = 4.275e+09 from (0:inf);
    parameter real f_middle_0 = 4.5e+09 from (0:inf);
    parameter real f_high_0 = 4.725e+09 from (0:inf);
    parameter real f_low_1 = 4.138e+09 from (0:inf);
    parameter real f_middle_1 = 4.356e+09 from (0:inf);
    parameter real f_high_1 = 4.574e+09 from (0:inf);
    parameter real f_low_2 = 4.005e+09 from (0:inf);
    parameter real f_middle_2 = 4.216e+09 from (0:inf);
    parameter real f_high_2 = 4.427e+09 from (0:inf);
    parameter real f_low_3 = 3.877e+09 from (0:inf);
    parameter real f_middle_3 = 4.081e+09 from (0:inf);
    parameter real f_high_3 = 4.285e+09 from (0:inf);
    parameter real f_low_4 = 3.753e+09 from (0:inf);
    parameter real f_middle_4 = 3.95e+09 from (0:inf);
    parameter real f_high_4 = 4.148e+09 from (0:inf);
    parameter real f_low_5 = 3.633e+09 from (0:inf);
    parameter real f_middle_5 = 3.824e+09 from (0:inf);
    parameter real f_high_5 = 4.015e+09 from (0:inf);
    parameter real f_low_6 = 3.516e+09 from (0:inf);
    parameter real f_middle_6 = 3.701e+09 from (0:inf);
    parameter real f_high_6 = 3.886e+09 from (0:inf);
    parameter real f_low_7 = 3.404e+09 from (0:inf);
    parameter real f_middle_7 = 3.583e+09 from (0:inf);
    parameter real f_high_7 = 3.762e+09 from (0:inf);
    parameter real f_low_8 = 3.295e+09 from (0:inf);
    parameter real f_middle_8 = 3.468e+09 from (0:inf);
    parameter real f_high_8 = 3.641e+09 from (0:inf);
    parameter real f_low_9 = 3.189e+09 from (0:inf);
    parameter real f_middle_9 = 3.357e+09 from (0:inf);
    parameter real f_high_9 = 3.525e+09 from (0:inf);
    parameter real f_low_10 = 3.087e+09 from (0:inf);
    parameter real f_middle_10 = 3.249e+09 from (0:inf);
    parameter real f_high_10 = 3.412e+09 from (0:inf);
    parameter real f_low_11 = 2.988e+09 from (0:inf);
    parameter real f_middle_11 = 3.145e+09 from (0:inf);
    parameter real f_high_11 = 3.303e+09 from (0:inf);
    parameter real f_low_12 = 2.892e+09 from (0:inf);
    parameter real f_middle_12 = 3.044e+09 from (0:inf);
    parameter real f_high_12 = 3.197e+09 from (0:inf);
    parameter real f_low_13 = 2.8e+09 from (0:inf);
    parameter real f_middle_13 = 2.947e+09 from (0:inf);
    parameter real f_high_13 = 3.094e+09 from (0:inf);
    parameter real f_low_14 = 2.71e+09 from (0:inf);
    parameter real f_middle_14 = 2.853e+09 from (0:inf);
    parameter real f_high_14 = 2.995e+09 from (0:inf);
    parameter real f_low_15 = 2.623e+09 from (0:inf);
    parameter real f_middle_15 = 2.761e+09 from (0:inf);
    parameter real f_high_15 = 2.899e+09 from (0:inf);
    parameter real f_low_16 = 2.539e+09 from (0:inf);
    parameter real f_middle_16 = 2.673e+09 from (0:inf);
    parameter real f_high_16 = 2.806e+09 from (0:inf);
    parameter real f_low_17 = 2.458e+09 from (0:inf);
    parameter real f_middle_17 = 2.587e+09 from (0:inf);
    parameter real f_high_17 = 2.716e+09 from (0:inf);
    parameter real f_low_18 = 2.379e+09 from (0:inf);
    parameter real f_middle_18 = 2.504e+09 from (0:inf);
    parameter real f_high_18 = 2.629e+09 from (0:inf);
    parameter real f_low_19 = 2.303e+09 from (0:inf);
    parameter real f_middle_19 = 2.424e+09 from (0:inf);
    parameter real f_high_19 = 2.545e+09 from (0:inf);
    parameter real f_low_20 = 2.229e+09 from (0:inf);
    parameter real f_middle_20 = 2.346e+09 from (0:inf);
    parameter real f_high_20 = 2.464e+09 from (0:inf);
    parameter real f_low_21 = 2.158e+09 from (0:inf);
    parameter real f_middle_21 = 2.271e+09 from (0:inf);
    parameter real f_high_21 = 2.385e+09 from (0:inf);
    parameter real f_low_22 = 2.088e+09 from (0:inf);
    parameter real f_middle_22 = 2.198e+09 from (0:inf);
    parameter real f_high_22 = 2.308e+09 from (0:inf);
    parameter real f_low_23 = 2.022e+09 from (0:inf);
    parameter real f_middle_23 = 2.128e+09 from (0:inf);
    parameter real f_high_23 = 2.234e+09 from (0:inf);
    parameter real f_low_24 = 1.957e+09 from (0:inf);
    parameter real f_middle_24 = 2.06e+09 from (0:inf);
    parameter real f_high_24 = 2.163e+09 from (0:inf);
    parameter real f_low_25 = 1.894e+09 from (0:inf);
    parameter real f_middle_25 = 1.994e+09 from (0:inf);
    parameter real f_high_25 = 2.093e+09 from (0:inf);
    parameter real f_low_26 = 1.833e+09 from (0:inf);
    parameter real f_middle_26 = 1.93e+09 from (0:inf);
    parameter real f_high_26 = 2.026e+09 from (0:inf);
    parameter real f_low_27 = 1.775e+09 from (0:inf);
    parameter real f_middle_27 = 1.868e+09 from (0:inf);
    parameter real f_high_27 = 1.961e+09 from (0:inf);
    parameter real f_low_28 = 1.718e+09 from (0:inf);
    parameter real f_middle_28 = 1.808e+09 from (0:inf);
    parameter real f_high_28 = 1.899e+09 from (0:inf);
    parameter real f_low_29 = 1.663e+09 from (0:inf);
    parameter real f_middle_29 = 1.75e+09 from (0:inf);
    parameter real f_high_29 = 1.838e+09 from (0:inf);
    parameter real f_low_30 = 1.61e+09 from (0:inf);
    parameter real f_middle_30 = 1.694e+09 from (0:inf);
    parameter real f_high_30 = 1.779e+09 from (0:inf);
    parameter real f_low_31 = 1.558e+09 from (0:inf);
    parameter real f_middle_31 = 1.64e+09 from (0:inf);
    parameter real f_high_31 = 1.722e+09 from (0:inf);

    integer band;
    real swing, level, f_low, f_middle, f_high, y_low, y_middle, y_high;
    real slope, curvature, y;

    analog begin
        swing = V(vdd, vss);
        band = 0;
        if (V(b0, vss) > swing / 2) band = band + 1;
        if (V(b1, vss) > swing / 2) band = band + 2;
        if (V(b2, vss) > swing / 2) band = band + 4;
        if (V(b3, vss) > swing / 2) band = band + 8;
        if (V(b4, vss) > swing / 2) band = band + 16;

        case (band)
            0: begin f_low = f_low_0; f_middle = f_middle_0; f_high = f_high_0; end
            1: begin f_low = f_low_1; f_middle = f_middle_1; f_high = f_high_1; end
            2: begin f_low = f_low_2; f_middle = f_middle_2; f_high = f_high_2; end
            3: begin f_low = f_low_3; f_middle = f_middle_3; f_high = f_high_3; end
            4: begin f_low = f_low_4; f_middle = f_middle_4; f_high = f_high_4; end
            5: begin f_low = f_low_5; f_middle = f_middle_5; f_high = f_high_5; end
            6: begin f_low = f_low_6; f_middle = f_middle_6; f_high = f_high_6; end
            7: begin f_low = f_low_7; f_middle = f_middle_7; f_high = f_high_7; end
            8: begin f_low = f_low_8; f_middle = f_middle_8; f_high = f_high_8; end
            9: begin f_low = f_low_9; f_middle = f_middle_9; f_high = f_high_9; end
            10: begin f_low = f_low_10; f_middle = f_middle_10; f_high = f_high_10; end
            11: begin f_low = f_low_11; f_middle = f_middle_11; f_high = f_high_11; end
            12: begin f_low = f_low_12; f_middle = f_middle_12; f_high = f_high_12; end
            13: begin f_low = f_low_13; f_middle = f_middle_13; f_high = f_high_13; end
            14: begin f_low = f_low_14; f_middle = f_middle_14; f_high = f_high_14; end
            15: begin f_low = f_low_15; f_middle = f_middle_15; f_high = f_high_15; end
            16: begin f_low = f_low_16; f_middle = f_middle_16; f_high = f_high_16; end
            17: begin f_low = f_low_17; f_middle = f_middle_17; f_high = f_high_17; end
            18: begin f_low = f_low_18; f_middle = f_middle_18; f_high = f_high_18; end
            19: begin f_low = f_low_19; f_middle = f_middle_19; f_high = f_high_19; end
            20: begin f_low = f_low_20; f_middle = f_middle_20; f_high = f_high_20; end
            21: begin f_low = f_low_21; f_middle = f_middle_21; f_high = f_high_21; end
            22: begin f_low = f_low_22; f_middle = f_middle_22; f_high = f_high_22; end
            23: begin f_low = f_low_23; f_middle = f_middle_23; f_high = f_high_23; end
            24: begin f_low = f_low_24; f_middle = f_middle_24; f_high = f_high_24; end
            25: begin f_low = f_low_25; f_middle = f_middle_25; f_high = f_high_25; end
            26: begin f_low = f_low_26; f_middle = f_middle_26; f_high = f_high_26; end
            27: begin f_low = f_low_27; f_middle = f_middle_27; f_high = f_high_27; end
            28: begin f_low = f_low_28; f_middle = f_middle_28; f_high = f_high_28; end
            29: begin f_low = f_low_29; f_middle = f_middle_29; f_high = f_high_29; end
            30: begin f_low = f_low_30; f_middle = f_middle_30; f_high = f_high_30; end
            31: begin f_low = f_low_31; f_middle = f_middle_31; f_high = f_high_31; end
            default: begin f_low = f_low_0; f_middle = f_middle_0; f_high = f_high_0; end
        endcase

        // ln f is the parabola through the three points, and straight beyond the outer two
        y_low = ln(f_low);
        y_middle = ln(f_middle);
        y_high = ln(f_high);
        slope = (y_middle - y_low) / (v_middle - v_low);
        curvature = ((y_high - y_middle) / (v_high - v_middle) - slope) / (v_high - v_low);
        level = V(vctrl, vss);
        if (level < v_low)
            y = y_low + (slope + curvature * (v_low - v_middle)) * (level - v_low);
        else if (level > v_high)
            y = y_high + (slope + curvature * (2 * v_high - v_low - v_middle)) * (level - v_high);
        else
            y = y_low + slope * (level - v_low) + curvature * (level - v_low) * (level - v_middle);

        // freq is read in GHz
        V(freq, vss) <+ 1e-9 * exp(y);
    end
endmodule
