// rastergray: the 6-bit current-input Gray-code algorithmic ADC as its equations (DC, behavioural).
//
// Pins as on the macro, less IREF: the 10 uA reference is the bench's, and what reaches each cell
// (IREF_eff at the trim word) is a measured parameter.
//   VDD VSS      supply; G5..G0 swing between them
//   IIN          photodiode cathode: the photodiode sinks iph out of IIN, held near vin
//   TRIM4..0     static trim word (a pin above VDD/2 is a 1), 10000 = 16 nominal
//   G5..G0       the Gray word, G5 (MSB) from cell 1
//
// Currents are totals, floors included, as the blocks carry them: the conveyor sources
// x1 = gain iph + offset into cell 1 (the offset holds the standing current Is, about 1.5 uA), and
// cell k passes y_k = x_(k+1) on. A cell is a current-mode block scaled by its reference
// IREF_eff,k: in u = x / IREF_eff,k, with t = u - fold, its output is the smooth minimum of two
// branches (shortfall 'round' at the fold), held above its clamp 'ymin':
//   below the fold   y / IREF_eff = peak + glo t + hlo t^2 + klo t^3     (ideally peak + 2 t)
//   past the fold    y / IREF_eff = peak - ghi t + hhi t^2 + khi t^3     (ideally peak - 2 t)
// which is the architecture's r_k = min(2 r, 2 Iref - 2 r) with each cell's floors, doubling
// gains, bow and reference as measured. Beyond the measured range (t < tlo, t > thi) each branch
// goes on along its tangent. The bit is high once x passes the fold plus the comparator's offset
// 'os' (the flip, in A of input), through a steep tanh so that a DC sweep converges; the cells
// showed no hysteresis, and the model has none.
//
// Every parameter comes from a block bench that rastergray.model runs at the same corner (never
// from a file): 'conveyor' is the conveyor with the real reference mirror's IBC, loaded by a cell
// input; 'cells' is the six cells side by side, each with its own reference sinks and the one
// selector bias, driven by one swept input and loaded by a cell input; 'dac' is the sink current
// of cell 1's reference at words 0, 16 and 31.
`include "disciplines.vams"

module rastergray(VDD, VSS, IIN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, G5, G4, G3, G2, G1, G0);
inout VDD, VSS, IIN;
input TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
output G5, G4, G3, G2, G1, G0;
electrical VDD, VSS, IIN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, G5, G4, G3, G2, G1, G0;

// --- input conveyor (bench 'conveyor': endpoint line of its output over iph = 1..10 uA)
parameter real conv_gain = 1.0;          // output current per A of photocurrent
parameter real conv_offset = 1.5e-6;     // output at iph = 0 (A): the standing current Is
parameter real vin = 0.25;               // IIN's voltage at iph = 0 (V)
parameter real rin = 1.5e3;              // IIN's movement per A of photocurrent (Ohm)

// --- reference against the trim word (bench 'dac': cell 1's RA sink at words 0, 16, 31)
parameter real dac_lo = 0.009;           // IREF_eff change a word below 16, share of word 16's
parameter real dac_hi = 0.009;           // IREF_eff change a word above 16, share of word 16's

// --- the six cells (bench 'cells'); cell k's parameters carry the prefix ck_, t = x / IREF_eff - fold
parameter real c1_iref = 10e-6;     // IREF_eff at word 16: (RA + RB) / 2 (A)
parameter real c1_fold = 0.65;      // the fold: input where the branches meet / IREF_eff
parameter real c1_peak = 1.15;      // output at the fold / IREF_eff (floor included)
parameter real c1_glo = 2.0;        // doubling gain below the fold
parameter real c1_hlo = 0.0;        // its bow, per t^2
parameter real c1_klo = 0.0;        // its third order, per t^3
parameter real c1_tlo = -0.5;       // lower end of the fitted range, in t
parameter real c1_ghi = 2.0;        // doubling gain past the fold (the slope's magnitude)
parameter real c1_hhi = 0.0;        // its bow, per t^2
parameter real c1_khi = 0.0;        // its third order, per t^3
parameter real c1_thi = 0.5;        // upper end of the fitted range, in t
parameter real c1_round = 20e-9;    // the fold's round-off: shortfall at the fold (A)
parameter real c1_ymin = 0.05;      // the clamp: least output / IREF_eff
parameter real c1_clampw = 0.01;    // the clamp's softness / IREF_eff
parameter real c1_os = 0.0;         // comparator offset: flip less fold, in input current (A)

parameter real c2_iref = 10e-6;
parameter real c2_fold = 0.65;
parameter real c2_peak = 1.15;
parameter real c2_glo = 2.0;
parameter real c2_hlo = 0.0;
parameter real c2_klo = 0.0;
parameter real c2_tlo = -0.5;
parameter real c2_ghi = 2.0;
parameter real c2_hhi = 0.0;
parameter real c2_khi = 0.0;
parameter real c2_thi = 0.5;
parameter real c2_round = 20e-9;
parameter real c2_ymin = 0.05;
parameter real c2_clampw = 0.01;
parameter real c2_os = 0.0;

parameter real c3_iref = 10e-6;
parameter real c3_fold = 0.65;
parameter real c3_peak = 1.15;
parameter real c3_glo = 2.0;
parameter real c3_hlo = 0.0;
parameter real c3_klo = 0.0;
parameter real c3_tlo = -0.5;
parameter real c3_ghi = 2.0;
parameter real c3_hhi = 0.0;
parameter real c3_khi = 0.0;
parameter real c3_thi = 0.5;
parameter real c3_round = 20e-9;
parameter real c3_ymin = 0.05;
parameter real c3_clampw = 0.01;
parameter real c3_os = 0.0;

parameter real c4_iref = 10e-6;
parameter real c4_fold = 0.65;
parameter real c4_peak = 1.15;
parameter real c4_glo = 2.0;
parameter real c4_hlo = 0.0;
parameter real c4_klo = 0.0;
parameter real c4_tlo = -0.5;
parameter real c4_ghi = 2.0;
parameter real c4_hhi = 0.0;
parameter real c4_khi = 0.0;
parameter real c4_thi = 0.5;
parameter real c4_round = 20e-9;
parameter real c4_ymin = 0.05;
parameter real c4_clampw = 0.01;
parameter real c4_os = 0.0;

parameter real c5_iref = 10e-6;
parameter real c5_fold = 0.65;
parameter real c5_peak = 1.15;
parameter real c5_glo = 2.0;
parameter real c5_hlo = 0.0;
parameter real c5_klo = 0.0;
parameter real c5_tlo = -0.5;
parameter real c5_ghi = 2.0;
parameter real c5_hhi = 0.0;
parameter real c5_khi = 0.0;
parameter real c5_thi = 0.5;
parameter real c5_round = 20e-9;
parameter real c5_ymin = 0.05;
parameter real c5_clampw = 0.01;
parameter real c5_os = 0.0;

parameter real c6_iref = 10e-6;
parameter real c6_fold = 0.65;
parameter real c6_peak = 1.15;
parameter real c6_glo = 2.0;
parameter real c6_hlo = 0.0;
parameter real c6_klo = 0.0;
parameter real c6_tlo = -0.5;
parameter real c6_ghi = 2.0;
parameter real c6_hhi = 0.0;
parameter real c6_khi = 0.0;
parameter real c6_thi = 0.5;
parameter real c6_round = 20e-9;
parameter real c6_ymin = 0.05;
parameter real c6_clampw = 0.01;
parameter real c6_os = 0.0;

// --- numerics: output levels and the bit's steepness (no measurement)
parameter real rout = 1e3;               // output resistance of G and of the trim pins' reading
parameter real wflip = 10e-12;           // width of the bit's tanh, input current (A)

// smooth minimum and maximum: a - b = +-d gives the shortfall s / 2 at d = 0, s^2 / (4 d) far off
analog function real smin;
    input a, b, s;
    real a, b, s;
    smin = 0.5 * (a + b - sqrt((a - b) * (a - b) + s * s));
endfunction

analog function real smax;
    input a, b, s;
    real a, b, s;
    smax = 0.5 * (a + b + sqrt((a - b) * (a - b) + s * s));
endfunction

// one side of the fold: p + g t + h t^2 + k t^3 inside [t0, t1] (g signed), its tangent outside
analog function real side;
    input t, p, g, h, k, t0, t1;
    real t, p, g, h, k, t0, t1, te;
    begin
        te = (t < t0) ? t0 : ((t > t1) ? t1 : t);
        side = p + g * te + h * te * te + k * te * te * te
                 + (g + 2.0 * h * te + 3.0 * k * te * te) * (t - te);
    end
endfunction

// the cell's output current (A) for input x (A) with reference ie (A)
analog function real fold;
    input x, ie, uf, pk, glo, hlo, klo, tlo, ghi, hhi, khi, thi, rnd, ymin, cw;
    real x, ie, uf, pk, glo, hlo, klo, tlo, ghi, hhi, khi, thi, rnd, ymin, cw, t, y;
    begin
        t = x / ie - uf;
        y = smin(side(t, pk, glo, hlo, klo, tlo, 0.0), side(t, pk, -ghi, hhi, khi, 0.0, thi),
                 2.0 * rnd / ie);
        fold = ie * smax(y, ymin, cw);
    end
endfunction

// a steep step from 0 to 1 as v passes v0, over about +-width
analog function real level;
    input v, v0, width;
    real v, v0, width;
    level = 0.5 * (1.0 + tanh((v - v0) / width));
endfunction

real vdd, iph, w, dw, x1, x2, x3, x4, x5, x6, y6;
real ie1, ie2, ie3, ie4, ie5, ie6;

analog begin
    vdd = V(VDD, VSS);
    // the conveyor holds IIN near vin and passes the photocurrent on with its gain and floor
    I(IIN, VSS) <+ (V(IIN, VSS) - vin) / rin;
    iph = (vin - V(IIN, VSS)) / rin;
    x1 = conv_gain * iph + conv_offset;
    // the trim word and each cell's reference
    w = 16.0 * level(V(TRIM4, VSS), 0.5 * vdd, 0.02) + 8.0 * level(V(TRIM3, VSS), 0.5 * vdd, 0.02)
        + 4.0 * level(V(TRIM2, VSS), 0.5 * vdd, 0.02) + 2.0 * level(V(TRIM1, VSS), 0.5 * vdd, 0.02)
        + level(V(TRIM0, VSS), 0.5 * vdd, 0.02);
    dw = (w < 16.0) ? (w - 16.0) * dac_lo : (w - 16.0) * dac_hi;
    // the six cells in cascade
    ie1 = c1_iref * (1.0 + dw);
    x2 = fold(x1, ie1, c1_fold, c1_peak, c1_glo, c1_hlo, c1_klo, c1_tlo,
              c1_ghi, c1_hhi, c1_khi, c1_thi, c1_round, c1_ymin, c1_clampw);
    ie2 = c2_iref * (1.0 + dw);
    x3 = fold(x2, ie2, c2_fold, c2_peak, c2_glo, c2_hlo, c2_klo, c2_tlo,
              c2_ghi, c2_hhi, c2_khi, c2_thi, c2_round, c2_ymin, c2_clampw);
    ie3 = c3_iref * (1.0 + dw);
    x4 = fold(x3, ie3, c3_fold, c3_peak, c3_glo, c3_hlo, c3_klo, c3_tlo,
              c3_ghi, c3_hhi, c3_khi, c3_thi, c3_round, c3_ymin, c3_clampw);
    ie4 = c4_iref * (1.0 + dw);
    x5 = fold(x4, ie4, c4_fold, c4_peak, c4_glo, c4_hlo, c4_klo, c4_tlo,
              c4_ghi, c4_hhi, c4_khi, c4_thi, c4_round, c4_ymin, c4_clampw);
    ie5 = c5_iref * (1.0 + dw);
    x6 = fold(x5, ie5, c5_fold, c5_peak, c5_glo, c5_hlo, c5_klo, c5_tlo,
              c5_ghi, c5_hhi, c5_khi, c5_thi, c5_round, c5_ymin, c5_clampw);
    ie6 = c6_iref * (1.0 + dw);
    y6 = fold(x6, ie6, c6_fold, c6_peak, c6_glo, c6_hlo, c6_klo, c6_tlo,
              c6_ghi, c6_hhi, c6_khi, c6_thi, c6_round, c6_ymin, c6_clampw);
    // the Gray word: cell k's comparator gives bit 6 - k
    I(G5, VSS) <+ (V(G5, VSS) - vdd * level(x1 - ie1 * c1_fold - c1_os, 0.0, wflip)) / rout;
    I(G4, VSS) <+ (V(G4, VSS) - vdd * level(x2 - ie2 * c2_fold - c2_os, 0.0, wflip)) / rout;
    I(G3, VSS) <+ (V(G3, VSS) - vdd * level(x3 - ie3 * c3_fold - c3_os, 0.0, wflip)) / rout;
    I(G2, VSS) <+ (V(G2, VSS) - vdd * level(x4 - ie4 * c4_fold - c4_os, 0.0, wflip)) / rout;
    I(G1, VSS) <+ (V(G1, VSS) - vdd * level(x5 - ie5 * c5_fold - c5_os, 0.0, wflip)) / rout;
    I(G0, VSS) <+ (V(G0, VSS) - vdd * level(x6 - ie6 * c6_fold - c6_os, 0.0, wflip)) / rout;
end
endmodule
