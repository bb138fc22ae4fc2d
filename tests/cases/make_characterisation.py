#!/usr/bin/env python3
"""Synthetic characterisation files of the three corners, for the logic bench and the model's unit tests."""
import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
TCK = 1250.0
UI = TCK / 2
STEP = UI / 16
TAPS = 128

# corner: vddq, strobe latency at code 0 and range (ps), gate fine range (ps), gate open and
# close (ps), slicer offsets (mV), pulse height and edge spread of the far stub
CORNERS = {
    "tt": dict(vddq=1.20, strobe0=1000, strobe_range=1800, fine_range=3200, open=170, close=260,
               offset=(6.0, -4.0), lsb=2.0, near=300, far=210, spread=(60, 85)),
    "slow": dict(vddq=1.14, strobe0=1050, strobe_range=2400, fine_range=4400, open=230, close=330,
                 offset=(-9.0, 7.0), lsb=2.1, near=250, far=165, spread=(75, 105)),
    "fast": dict(vddq=1.26, strobe0=850, strobe_range=1350, fine_range=2600, open=130, close=200,
                 offset=(3.0, 10.0), lsb=1.9, near=330, far=240, spread=(50, 70)),
}


def numbers(values, digits=3):
    return " ".join(f"{v:.{digits}f}" for v in values)


def phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def pulse(height, spread, delay, tail, tail_ps, echo=0.0, echo_ps=0.0):
    """Response to one 0 bit: a smoothed UI-wide step down, a slow tail and an echo."""
    taps = []
    for i in range(TAPS):
        t = i * STEP - delay
        v = height * (phi(t / spread) - phi((t - UI) / spread))
        if t > UI:
            v += tail * math.exp(-(t - UI) / tail_ps)
        elif t > 0:
            v += tail * t / UI
        if echo:
            v += echo * (phi((t - echo_ps) / spread) - phi((t - echo_ps - UI) / spread))
        taps.append(v)
    taps[0] = taps[-1] = 0.0
    return taps


def settled(taps):
    return max(sum(taps[p::16]) for p in range(16))


def corner(name, c):
    vddq = c["vddq"]
    lines = [f"# Synthetic characterisation at {name}, written by tests/cases/make_characterisation.py; not from a simulation",
             f"tck_ps = {TCK:.0f}", f"vddq = {vddq}"]

    strobe_codes = list(range(0, 256, 16)) + [255]
    rise = [c["strobe0"] + c["strobe_range"] * (k / 255) * (1 - 0.06 * (1 - k / 255)) for k in strobe_codes]
    lines += [f"strobe_code = {' '.join(str(k) for k in strobe_codes)}",
              f"strobe_rise_ps = {numbers(rise)}",
              f"strobe_fall_ps = {numbers(r + 6 for r in rise)}",
              f"strobe_first_ps = {numbers(r + 48 for r in rise)}",
              f"first_trim_ps = {numbers(16 * k for k in range(16))}"]

    gate_codes = list(range(0, 512, 16)) + [511]
    lines += [f"gate_code = {' '.join(str(k) for k in gate_codes)}",
              f"gate_fine_ps = {numbers(300 + c['fine_range'] * k / 511 for k in gate_codes)}",
              "gate_n0 = 2", "gate_td_ps = 100",
              f"gate_open_ps = {c['open']}", f"gate_close_ps = {c['close']}"]

    def trips(offset):
        out = []
        for code in range(64):
            magnitude = code & 31
            out.append(offset + (1 if code & 32 else -1) * magnitude * c["lsb"])
        return out
    lines += [f"trip_rise_mv = {numbers(trips(c['offset'][0]))}",
              f"trip_fall_mv = {numbers(trips(c['offset'][1]))}"]
    ratio = [0.64 + 0.24 * k / 63 for k in range(64)]
    lines.append(f"vref_ratio = {numbers(ratio, 5)}")

    # ranks: rank 0 on the near slot, rank 1 on the far slot, 0.9 ns apart at the gate input
    lines.append("ranks = 2")
    dram = {0: 8 * TCK + TCK, 1: 8 * TCK + TCK + 480}
    flight = {0: 300, 1: 720}
    early = {0: (150, 60), 1: (220, 100)}
    near = pulse(c["near"], c["spread"][0], 100, 25, 350)
    far = pulse(c["far"], c["spread"][1], 100, 35, 450, echo=-10, echo_ps=1500)
    one = pulse(c["near"] * 1.15, c["spread"][0], 100, 30, 350)
    gain = 0.75
    high = {0: 0.975 * vddq, 1: 0.975 * vddq}
    low = {0: high[0] - settled(near) / gain / 1000, 1: high[1] - settled(far) / gain / 1000}
    for rank in (0, 1):
        edge0 = dram[rank] + flight[rank] + 200
        edges = [edge0 + k * UI + (4 if k % 2 else 0) for k in range(16)]
        centres = [edge0 + k * UI + UI / 2 - 150 for k in range(16)]
        lines += [f"rank{rank}_preamble_idle_ps = {edge0 - TCK - early[rank][0]:.1f}",
                  f"rank{rank}_preamble_alt_ps = {edge0 - TCK - early[rank][1]:.1f}",
                  f"rank{rank}_edge_ps = {numbers(edges, 1)}",
                  f"rank{rank}_centre_ps = {numbers(centres, 1)}",
                  f"rank{rank}_high_v = {high[rank]:.4f}", f"rank{rank}_low_v = {low[rank]:.4f}",
                  f"rank{rank}_dram_edge0_ps = {dram[rank]:.1f}"]

    # pulse responses at the slicer input, referred to the bit leaving the DRAM
    vref_fit = ratio[39] * vddq
    lines += [f"cl_tck = 8", f"pulse_step_ps = {STEP}", f"pulse_vref_v = {vref_fit:.5f}", f"ctle_gain = {gain:.4f}",
              f"pulse_two_dimm_one_mv = {gain * (high[0] - vref_fit) * 1000:.3f}",
              f"pulse_two_dimm_near_start_ps = {flight[0] + 50 - 100}",
              f"pulse_two_dimm_near_mv = {numbers(near)}",
              f"pulse_two_dimm_far_start_ps = {flight[1] + 50 - 100}",
              f"pulse_two_dimm_far_mv = {numbers(far)}",
              f"pulse_one_dimm_one_mv = {gain * (0.99 * vddq - vref_fit) * 1000:.3f}",
              f"pulse_one_dimm_near_start_ps = {flight[0] + 50 - 100}",
              f"pulse_one_dimm_near_mv = {numbers(one)}"]
    text = "\n".join(lines) + "\n"
    if name == "tt":
        (HERE / "synthetic_tt.txt").write_text(text)
    (HERE / f"characterisation_{name}.txt").write_text(text)


for corner_name, values in CORNERS.items():
    corner(corner_name, values)
