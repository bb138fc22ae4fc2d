# Channel and DRAM bench models

These files hold the board between the controller pad and the two DIMM slots, and the DRAM output drivers. They are bench models and not part of the IP. The board is made of R, L, C, K and lossless T elements only, so it runs in both ac and transient analyses of ngspice. The drivers are kit transistors and rppd resistors.

## Board

`board.spice` has two routes over the same geometry.

| subcircuit | ports |
|---|---|
| `board_dq` | ctrl dram0 dram1 |
| `board_dqs` | ctrl_t ctrl_c dram0_t dram0_c dram1_t dram1_c |

| section | length | cells |
|---|---|---|
| controller pad to slot 0 | 8 cm | 4 |
| slot 0 to slot 1 | 1 cm | 1 |
| slot 0 to the rank 0 DRAM pad | 1.5 cm | 1 |
| slot 1 to the rank 1 DRAM pad | 6.5 cm | 3 |

Each cell lumps its loss in front of a lossless T line (`rel=10`). The skin branch is three parallel R-L rungs in series, which keep R within 4% of a square-root law from 50 MHz to 4 GHz. The dielectric branch is three series R-C rungs to ground, which keep G within 5% of a linear law over the same band. The internal inductance and the rung capacitance at 0.8 GHz are taken out of the T line, so the line is 40 ohm with 66.7 ps/cm there. The DQS pair is 40 ohm in the odd mode and 49 ohm in the even mode, with the coupling in K-coupled inductors and mutual capacitors. Pads are plain capacitors inside the routes (200 fF at the controller, 250 fF at each DRAM).

The loss per cm is about ten times that of a plain FR-4 trace, because it stands in for connectors, vias and packages. The rank 1 route is long because the 1 cm between the slots alone would leave the ranks about 0.3 dB apart.

## DRAM driver

`dram.spice` holds `dram_pod pad pu_in pd_in odt_en vddq vss legs=7`. A pull-down leg is on while `pd_in` is high and a pull-up leg is on while `pu_in` is low, so `pd_in` low with `pu_in` high is Hi-Z. `odt_en` high connects four pull-up legs as a 60 ohm termination to VDDQ. Each leg is a transistor behind a 200 ohm rppd, about 240 ohm in all, and `legs` sets how many legs are on. The table gives the leg count that holds 34 ohm within 10%, measured as V/I with the pad at half of VDDQ.

| corner | legs | pull-down | pull-up | termination |
|---|---|---|---|---|
| tt | 7 | 33.9 ohm | 34.1 ohm | 59.6 ohm |
| slow | 8 | 34.3 ohm | 34.3 ohm | 68.5 ohm |
| fast | 6 | 35.3 ohm | 34.7 ohm | 52.0 ohm |

The termination keeps four legs at every corner, so it is held to 60 ohm within 10% at tt only.

## Comparing the pulse with the ac response

`benches/design/channel_fft.sp` drives `board_dq` from rank 0 with ideal terminations: a source behind 34 ohm at `dram0`, 60 ohm at `dram1` and 40 ohm at `ctrl`, all to ground. Run it from `benches/design` with `ngspice -b channel_fft.sp`, which writes two files there.

| file | columns |
|---|---|
| `channel_fft_tran.txt` | time, v(ctrl) on a 1 ps grid to 30 ns |
| `channel_fft_ac.txt` | frequency from 2.5 MHz to 20 GHz in 2.5 MHz steps, real and imaginary part of v(ctrl) |

The source is a trapezoid from 0 to 1 V that starts at 1 ns, with 50 ps edges and 625 ps between its 50% points. Its spectrum is

    X(f) = T sinc(f T) sinc(f tr) exp(-j 2 pi f (1 ns + tr/2 + T/2)),  T = 625 ps, tr = 50 ps

The pulse is then the inverse real FFT of H(f) X(f) on the 2.5 MHz grid, with H(0) taken as the real part of the first point and the result divided by the time step 1/(N * 2.5 MHz). On this machine the two agree within 1.7 mV on a 284 mV peak (0.07 mV rms), and most of that difference comes from the 25 ps grid of the inverse FFT near the peak.
