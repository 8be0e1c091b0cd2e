# raksrc error budget

How the source's errors reach the six-port reflectometer's result, and why each row of the
specification sits where it does. The reflectometer theory is that of *Circuit Modules for
Six-Port Reflectometer on Chip* (C. Li, 2008), Chapter One (Introduction), equations 1.1 to 1.15;
the delay cell is that thesis's Chapter Two. Figures marked **(analysis)** are this document's
arithmetic; figures from simulation name their run (the README's results table and the datasheet
give the run names in full).

## 1. What the reflectometer measures

The six-port's detector powers are P_i = |K_i|^2 |b_2|^2 |Gamma_L - q_i|^2 (Chapter One, eqs. 1.5 to
1.8). The result uses the ratios P_i/P_4 (eqs. 1.13 to 1.15, with P_4 isolated from the DUT port):

    P_i / P_4 = |K_i / D|^2 |Gamma_L - q_i|^2        (i = 3, 5, 6)

Two facts set the whole budget:

1. **The source amplitude |b_2| cancels in every ratio.** A change of the VCO's output power moves
   all four detector powers together, and the ratio is unchanged as long as the detectors stay in
   their square-law range and well above their noise floor. Amplitude matters through the detectors'
   range, not through the ratio.
2. **The constants K_i/D and q_i are frequency-dependent** (Chapter One: "three real and four
   complex values ... which are frequency-dependent, can be decided by a calibration procedure").
   The calibration holds at the frequency where it was made. A source frequency that moves between
   calibration and measurement, or that differs from the frequency the calibration table assumes,
   turns into a ratio error through dq_i/df and d|K_i/D|/df; and Gamma_L of a permittivity sensor is
   itself dispersive.

## 2. Frequency error into the power ratio

For one ratio, with q_i rotating in phase with frequency at rate d(arg q_i)/df = 2 pi tau_i (tau_i
the differential group delay between the six-port's paths to detector i and to P_4):

    d ln(P_i/P_4) = -2 Re[ dq_i / (Gamma_L - q_i) ] ~ 2 |q_i| / |Gamma_L - q_i| * 2 pi tau_i * df

At the thesis's optimum |q_i| ~ 1.5 with |Gamma_L| <= 1, |Gamma_L - q_i| >= 0.5, so the factor is
at most 6 * 2 pi tau_i. A lumped-element six-port at 0.45 to 1.5 GHz has tau_i of tens of ps; with
tau_i = 100 ps **(analysis)**:

    |d ln(P_i/P_4)| <= 6 * 2 pi * 100 ps * df = 3.8e-3 per MHz of frequency error   (0.016 dB/MHz)

A reflectometer that wants its ratios to 0.1 dB (2.3 %) over a measurement therefore needs the
source's frequency to hold within about 6 MHz of the calibrated value between calibration and
measurement **(analysis)**: 0.6 % at 1 GHz, 1.3 % at the band's bottom. This is the budget the
rows below share.

| Source of frequency error | Mechanism | Share of the 6 MHz (analysis) | Row that bounds it |
|---|---|---|---|
| Supply ripple and droop | pushing x dV_dd x f | 1.2 MHz for 10 mV at 1 GHz | pushing <= 12 %/V at mid-band |
| Control noise and ripple | K_VCO x dV_ctl | 1 MHz for 0.1 mV at the steepest step | step <= 90 % per 100 mV |
| Drift after enable or a control step | bias lines settling | below 0.05 % once the lines are settled | the settling rule (below) |
| Phase noise | frequency noise in the detector bandwidth | kHz for a ring at -85 dBc/Hz | phase_noise (stretch) |
| Model against transistors | sets the control for a wanted frequency | none after calibration; see section 5 | model_f_mid <= 5 % |

**Supply pushing.** The ratio error from pushing is 3.8e-3/MHz x (pushing x dV x f). At the row's
12 %/V, 1 GHz and 10 mV of supply ripple between calibration and measurement, df = 1.2 MHz and the
ratio moves 0.46 % (0.02 dB) **(analysis)**: a fifth of the 0.1 dB budget, which is why the row
stops at 12 %/V. The architecture's own target spends less than half of it (pushing ledger).

**Tuning steps.** The least step, +2 % per 100 mV, keeps the curve monotonic with resolution: a
wanted frequency is never reachable at two controls, and a 1 mV control DAC step moves f by at least
0.02 %. The largest step, +90 % per 100 mV, bounds the tuning gain: at the band's bottom
(0.2 to 0.3 V, about 0.25 GHz at tt) a 90 % step is 2.3 GHz/V, so 0.1 mV of control noise in the
detector bandwidth moves f by 0.23 MHz **(analysis)**, within the 1 MHz share.

**Settling.** The bias lines' filters (lfilt) have a 3 us time constant; a frequency read before
they settle can be off by gm/I x (line offset), 2 % per mV at the bottom of the band. The project's
settling rule (a frequency counts only when the average across each filter resistor over the window
is below 0.5 mV) bounds that error at about 1 % at 0.2 V control and 0.4 % at mid-band in every
bench, from 60 ns after enable (the start-up sequence of lfilt and the load replica loop settle by then). A control
step, in contrast, settles with the filters (control bandwidth, datasheet).

## 3. Amplitude flatness

Because |b_2| cancels, the swing row is a detector-range row. The six-port's detectors (diode or
MOS square-law) need their input above the noise floor and below compression. The source's
differential swing into the six-port's 100 ohm input sets the power:

    P = V_pp^2 / (8 R) ;  200 mVpp into 100 ohm differential: 50 uW = -13 dBm

After the six-port's division (about -6 to -10 dB to each detector in a lumped-element six-port)
each detector sees about -20 to -23 dBm at the row's floor **(analysis)**: in the square-law range of
an on-chip detector, with 20 dB or more above a typical -45 dBm detector floor. The row sets the
floor (at least 200 mVpp at every corner over the whole band) rather than a flatness, because the
ratio is insensitive to the level within the square-law range; the architecture's 220 mVpp target
keeps 0.8 dB for the buffer's corner spread. An upper bound comes from the detectors' compression
near -10 dBm; the CML output's full switching caps the swing near 400 mVpp (-7 dBm before the
division), so no row is needed above.

## 4. Harmonics

The detectors are broadband: they add the power of every harmonic that reaches them. The six-port's
constants at 3f differ from those at f, so the third harmonic enters each detector with a different
weight and does not cancel in the ratio. With the third harmonic at H3 (power ratio to the
fundamental), the worst ratio error is about 2 H3 (the harmonic adds fully in one detector and not
at all in P_4) **(analysis)**:

| hd3 at the output | H3 | worst ratio error |
|---|---|---|
| -15 dBc (the stretch row) | 3.2 % | 6 % (0.27 dB) |
| -30 dBc | 0.1 % | 0.2 % (0.009 dB) |

So -15 dBc is the point where harmonics alone would spend more than the 0.1 dB budget; the row is a
stretch row (model) because a reflectometer calibrated with the same source sees the harmonic's
contribution in its calibration too, and only its change with the DUT remains. The second harmonic
is suppressed by the differential output (duty-cycle error, the mismatch row, sets its level).

## 5. Model accuracy

The model (raksrc/model.py) turns a wanted frequency into a control voltage. The reflectometer
calibrates at the frequency it actually gets, so the model's error costs no ratio error; it costs
coverage: a user who sets the control from the model lands within the model's error of the wanted
frequency. The row's 5 % is about one 100 mV control step at the top of the band, where the steps are
smallest (+5.6 % from 1.3 to 1.4 V at ss_hot, tune bench, extracted ring): a control set from the
model lands within about one step of the wanted frequency, and a search over one step with the
reflectometer's own frequency reading finishes the setting **(analysis)**.

## 6. Phase noise and jitter

A ring VCO's phase noise spreads the source's power over a few kHz around f (Chapter One: "our
target does not have strict requirements to the phase noise as that of the communication
circuit"). Its effect on the ratio is the frequency error of section 2 integrated over the
detectors' bandwidth: at -85 dBc/Hz at 1 MHz from 1 GHz the rms frequency deviation in a 1 kHz
detector bandwidth is of the order of kHz, a ratio error below 1e-5 **(analysis)**. The stretch
row keeps the noise from the bias chain (design review DR5) from reaching the detectors' baseband
as amplitude noise through the six-port's dispersion.

## 7. What the budget does not cover

The six-port's own imperfection, the detectors' linearity and the calibration's error are outside
this block. Temperature drift of the source between calibration and measurement is a frequency error
of section 2: the datasheet gives f at -20 and 85 C at the band's ends (corners), not a drift
coefficient; a user who calibrates and measures at different temperatures must re-calibrate.
