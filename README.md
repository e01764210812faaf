# nipringadc

nipringadc is a second-order continuous-time delta-sigma ADC for the SKY130
process (sky130A). It digitises the output-voltage error of the control loop of
a DC-DC converter: a 1 Vpp differential input, 500 kHz band, 50 MS/s, from one
1.8 V supply (1.71 to 1.89 V, -20 to 100 C). The target is 66 dB SNDR.

The first integrator is an active-RC stage. The second integrator is a
current-starved ring VCO whose sampled phase, not its frequency, is the
quantized variable. Eight sense-amp samplers resolve the ring phase in 22.5
degree steps, and an XOR with a reference at fs/4 turns it into a nine-level
thermometer word. A main DAC closes the loop around both integrators, and two
minor DACs (NRZ and return-to-zero) act on the VCO tune nodes to set the noise
transfer function and compensate the loop delay. The integrator drives the tune
nodes through a degenerated PMOS pair (the summer), whose tail current bounds
the drive below the NRZ minor DAC's full output, so the loop can always stop a
slip after an overload or when it first closes. A 5-bit coarse current array,
set by a successive-approximation search at start-up, centres the free-running
VCO on 12.5 MHz.

```
 inp/inn -Rin-+- OTA, Cint -- summer -+-- tune --> ring VCO --ph[7:0]--> 8 samplers --q--+-- XOR ref (fs/4) --x-- retime (clk fall) --d--> code
              |                      |                                                 +-- XOR q[n-1] ------f--+----------> cal_ctrl --> cb[4:0], loop_en
              +------ main DAC <--d--+-- minor DAC, NRZ <--d                                                   |
                                     +-- minor DAC, RZ  <--f (clock low half) ---------------------------------+
```

The output code is the number of ones in d[7:0], 0 to 8, with 4 at zero input
and a design gain of 8 codes per volt: the mean code is 4 + 8 Vd.

## Results

Figures from the schematic (spice/*.spice with estimated junction areas and wire
loads, no layout), simulated in ngspice by the whole `signoff run` of commit
dc24caf in a clean clone (.ci/run) on this machine. The VCO is not drawn yet, so
no figure comes from an extracted layout. The specification's rows that are not
met are listed in signoff/pending with their reasons.

| Row | Limit | Figure | Corners | Bench |
|---|---|---|---|---|
| typical_gain | within 5% | +0.21% | tt | adc_fixed |
| typical_offset | within 2% FS | +0.09% FS | tt | adc_fixed |
| power | at most 5.4 mW | 1.84 mW | tt | adc_fixed |
| mean codes at -0.2475, 0, +0.2475 V at the pins | 2, 4, 6 | 2.021, 4.010, 5.990 | tt | adc_fixed |
| levels_0 to levels_8 | every level occurs | levels 1 to 7 occur, 0 and 8 do not (pending) | tt | adc_fixed |
| gain | within 5% | +0.21% (tt), +0.06% (ff), no value at ss (pending) | tt, ss, ff | adc_cal |
| offset | within 2% FS | +0.04% FS (tt), -0.09% FS (ff), no value at ss (pending) | tt, ss, ff | adc_cal |
| vco_frequency | within 3% | -1.37% to +0.00% at eight points, no value at ff -20 C (pending) | tt, ss, ff at -20, 27, 100 C | vco_cal |
| cal_time | at most 8 us | 7.22 us at eight points, no value at ff -20 C (pending) | same | vco_cal |
| vco_step | at most 2% | 1.19% to 2.82%, five points over 2% (pending) | same | vco_tune |
| vco_span_low, vco_span_high | at most 9.375 MHz, at least 15.625 MHz | 8.86 MHz, 15.90 MHz | tt | vco_tune |
| ota_gain | at least 55 dB | 67.3 dB worst (ss, 100 C) | tt, ss, ff at -20, 27, 100 C | ota_ac |
| ota_gbw | at least 50 MHz | 71.4 MHz worst (ss, 100 C) | same | ota_ac |
| ota_pm | at least 50 deg | 93.2 deg worst (ff, 100 C) | same | ota_ac |
| cmfb_pm | at least 50 deg | 65.7 deg worst (ff, 100 C) | same | ota_ac |
| bias_pm | at least 50 deg | 69.2 deg worst (ss, -20 C) | same | bias_loop |
| bias_startup | 0.95 to 1.05 | 0.99969 to 0.99979 | same | startup |
| vco_runs_code0, 16, 31 | at least 5 MHz | 7.70 to 13.30, 9.35 to 16.04, 11.90 to 20.30 MHz | same | startup |
| dac_sigma | at most 0.2% | 0.099% | tt, 30 samples | dac_mc |
| sndr, model_agreement, logic rows | | not built (pending) | | |

## Ports

The analog core is the subcircuit nipringadc in spice/nipringadc.spice. The
calibration logic cal_ctrl (rtl/cal_ctrl.sv) is synthesised logic placed beside
it, and in simulation runs through d_cosim in the benches.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | differential input, common mode 0.9 V, full scale 1 Vpp differential, 5 kOhm to each virtual ground |
| vref | input | 0.9 V reference, high impedance |
| clk | input | 50 MHz sample clock, rising edge samples |
| rst_n | input | reset of cal_ctrl and VCO enable, active low |
| d[7:0] | output | retimed output word, valid from the falling clock edge |
| loop_en, cb[4:0] | input of the core | from cal_ctrl (or held, in adc_fixed) |
| f[7:0] | output of the core | frequency word, read by cal_ctrl |
| cal_done, cal_error | output of cal_ctrl | search finished, search failed |

rst_n must stay low until 5 us after the supply is in range. After its release
cal_ctrl searches the five coarse bits (362 clocks, 7.24 us), then raises
loop_en and cal_done. A count of zero, or a count at code 16 outside 180 to 340,
raises cal_error instead and leaves the loop open.

## Commands

On a fresh machine with the tools listed below, from the repository root:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the typical converter (adc_fixed at tt), printing its mean codes; about 30 minutes of one core before anything is printed |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending; about 100 minutes on an 8-core machine (doc/run_times.rst) |

`.ci/run` installs the Python packages of requirements.txt and runs `make all`
and `make check`.

Other targets: `make tables` (gm/ID tables in build/gmid), `make coefficients`
(loop coefficient search, rewrites doc/loop_coefficients.rst), `make time-ss`
(1 us of converter transient at ss, recorded in runs/time_ss.txt) and
`make window-shift` (adc_fixed windows moved by 0, 8 and 16 clocks, recorded in
runs/window_shift.txt).

## Sign-off

The project needs the `signoff` command, which judges every bench against the
specification's limits at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which `make check` prints. The locked
limits are signoff/nipringadc.limits.toml, included by signoff/nipringadc.toml.

## Tools

ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (the calibration logic
runs in ngspice through d_cosim), Python 3.11 with numpy, scipy, numba and
pytest, the sky130A PDK under $PDK_ROOT, and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, ota, integrator, summer, vco, quantizer, dac_main, dac_minor and the top level nipringadc |
| rtl/ | cal_ctrl (SystemVerilog) and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a file |
| scripts/ | gm/ID tables, loop coefficients, post-processing of the converter runs |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, loop coefficients, design notes and failure notes |
| runs/ | recorded results of the long make targets |
| tests/ | pytest tests of the project's own scripts |
