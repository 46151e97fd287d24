# ---------------------------------------------------------------------------
# comparators.py           sixteen fine comparators: offsets, trim, search
# ---------------------------------------------------------------------------

import numpy as np


class SearchError(Exception):
    pass

PERIOD = 10e-9
FIRST_EDGE = 5e-9
WINDOW = (5.5e-9, 7.5e-9)        # after each rising edge, while the output latch holds
RAW_SPAN = 0.040                # input search at code 16, volts each side of 0
RAW_BITS = 7
END_SPAN = 0.040                # input search at code 0 or 31, each side of its start
END_BITS = 6
TRIM_JUMP = 0.047               # start of that search from the code-16 trip point
MID_CODE = 16

# comparator source impedance, folder-direct positions and the rest
FOLDER_DIRECT = (0, 4, 8, 12)
SOURCE = {"folder_direct": 3.1e3, "interpolated": 1.6e3}

# The nominal runs hold one comparator each, one of each position, as the
# offset bench: searched at code 16, then at code 0, then the trim search
# with the inputs shorted. The step is that of the lower half of the DAC,
# which the search crosses at mid-code.
NOMINAL = (0, 1)
TO_ZERO = (0, 1, 8, 3, 6, 9, 11, 14)

# Edge of each step: one settling edge, then one decision an edge on the
# input. As in fold_logic, the search with the inputs shorted waits a few
# cycles after cal rises and reads each trial code a cycle after setting it.
RAW_EDGES = range(1, 1 + RAW_BITS)
JUMP_EDGE = 1 + RAW_BITS
END_EDGES = range(JUMP_EDGE + 1, JUMP_EDGE + 1 + END_BITS)
CAL_EDGE = END_EDGES[-1] + 1
TRIM_EDGES = range(CAL_EDGE + 4, CAL_EDGE + 14, 2)
LAST_EDGE = TRIM_EDGES[-1] + 1


def position(i):
    return "folder_direct" if i in FOLDER_DIRECT else "interpolated"


def edge(n):
    return FIRST_EDGE + n * PERIOD


def window_pwl(rates):
    """PWL text of a source that holds each rate over the update window of
    its edge, given as {edge: rate}, and zero elsewhere."""
    points = [(0.0, 0.0)]
    rise = 50e-12
    for n in sorted(rates):
        start, stop = edge(n) + WINDOW[0], edge(n) + WINDOW[1]
        # the ramps' halves cancel, so the area is rate times the window
        points += [(start - rise / 2, 0.0), (start + rise / 2, rates[n]), (stop - rise / 2, rates[n]),
                   (stop + rise / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Each comparator's differential input and trim code are held on 1 nF
# integrators, which the behavioural sources below move only inside the
# update window after each edge, by the step of that edge, in the direction
# its latched decision asks for. So one transient runs sixteen independent
# successive approximations at once.
DECK = """* feldspar_fold fine comparators for the model, {what}
.include {header}
.include {netlist}

vsup  vdd_s 0 {{vdd}}
rsup  vdd_s vdd 1
vgnd  vss   0 0
vclk_src clk_s 0 pulse(0 {{vdd}} {first_edge} 100p 100p 4.9n 10n)
rclk  clk_s clk 50
xbias  nbias vdd vss bias
xclock clk ck vdd vss clock_buffer
cck    ck vss {clock_load}

* fold common mode from a folder load and its share of the tail current
xload  cm vdd vss sky130_fd_pr__res_high_po W=1.41 L=7.48 mult=1 m=1
xtail  cm nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25
+ ad=7.54 as=7.54 pd=59.54 ps=59.54 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
bvcm vcm_s 0 v = v(cm)

vcal cal 0 pwl(0 0 {cal_on} 0 {cal_rise} {{vdd}})

* search steps, in volts (or codes) a second on 1 nF
vstep   step   0 {step}
vzero   jzero  0 {jump_zero}
vfull   jfull  0 {jump_full}
vkzero  kzero  0 {code_zero}
vkfull  kfull  0 {code_full}
vkclear kclear 0 {code_clear}

{comparators}

.option trtol=1 {tolerance}
.ic {initial}
.save {vectors}
.control
tran 0.1n {stop} 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
.endc
.end
"""

COMPARATOR = """* comparator {i}, {where}
bsp{i} inp{i}_s 0 v = v(cm) + v(s{i}) / 2
bsn{i} inn{i}_s 0 v = v(cm) - v(s{i}) / 2
rinp{i} inp{i}_s inp{i} {rsrc}
rinn{i} inn{i}_s inn{i} {rsrc}
cinp{i} inp{i} vss 20f
cinn{i} inn{i} vss 20f
rvcm{i} vcm_s vcm{i} 80k
xcmp{i} inp{i} inn{i} vcm{i} ck cal t4_{i} t3_{i} t2_{i} t1_{i} t0_{i} q{i} nbias vdd vss comparator
cs{i} s{i} 0 1n
bs{i} 0 s{i} i = 1e-9 * ((v(q{i}) > {{vdd / 2}} ? -1 : 1) * v(step) + v({jump}))
ck{i} k{i} 0 1n
bk{i} 0 k{i} i = 1e-9 * (v({code}) - (v(q{i}) > {{vdd / 2}} ? 1 : 0) * v(kclear))
{bits}"""

BIT = "bt{b}_{i} t{b}_{i}_s 0 v = {{vdd}} * (floor((v(k{i}) + 0.5) / {w}) - 2 * floor((v(k{i}) + 0.5) / {w2}))\n" \
      "rt{b}_{i} t{b}_{i}_s t{b}_{i} 1k"


def deck(what, header, netlist, data, members, raw_only=False):
    """Searches of the given comparators. Without raw_only each is then
    searched at its DAC end and runs the trim search with its inputs
    shorted. That needs the offset bench's reltol, because at the usual one
    a nominal comparator's trip point moved by up to 1.7 mV and its search
    by one code. The raw offsets alone are taken at the usual reltol."""
    window = WINDOW[1] - WINDOW[0]
    step = {n: RAW_SPAN / 2 ** (k + 1) / window for k, n in enumerate(RAW_EDGES)}
    step.update({n: END_SPAN / 2 ** (k + 1) / window for k, n in enumerate(END_EDGES)})

    # trim code: 16, then 0 or 31, then the search from 0 with bit 4 set
    # first, as fold_logic's own: a one clears the trial bit.
    trials = {n: 2 ** (3 - k) / window for k, n in enumerate(TRIM_EDGES[:-1])}
    code_zero = {JUMP_EDGE: -MID_CODE / window, CAL_EDGE: MID_CODE / window, **trials}
    code_full = {JUMP_EDGE: (31 - MID_CODE) / window, CAL_EDGE: (MID_CODE - 31) / window, **trials}
    clear = {n: 2 ** (4 - k) / window for k, n in enumerate(TRIM_EDGES)}

    blocks = []
    for i in members:
        down = i in TO_ZERO
        bits = "\n".join(BIT.format(b=b, i=i, w=2 ** b, w2=2 ** (b + 1)) for b in range(5))
        blocks.append(COMPARATOR.format(i=i, where=position(i), rsrc=f"{SOURCE[position(i)]:g}",
                                        jump="jzero" if down else "jfull", code="kzero" if down else "kfull",
                                        bits=bits))
    clock_load = 400e-15 - 20e-15 * (len(members) - 1)
    last = RAW_EDGES[-1] + 1 if raw_only else LAST_EDGE
    vectors = " ".join(f"v(s{i}) v(k{i}) v(q{i})" for i in members) + " v(clk)"
    initial = " ".join(f"v(s{i})=0 v(k{i})={MID_CODE}" for i in members)
    cal_on = edge(CAL_EDGE) + WINDOW[0]
    return DECK.format(
        what=what, header=header, netlist=netlist, first_edge=f"{FIRST_EDGE:.6g}",
        cal_on=f"{cal_on:.6g}", cal_rise=f"{cal_on + 100e-12:.6g}",
        step=window_pwl(step), jump_zero=window_pwl({JUMP_EDGE: TRIM_JUMP / window}),
        jump_full=window_pwl({JUMP_EDGE: -TRIM_JUMP / window}),
        code_zero=window_pwl(code_zero), code_full=window_pwl(code_full), code_clear=window_pwl(clear),
        comparators="\n\n".join(blocks), initial=initial, vectors=vectors,
        stop=f"{edge(last) + 1e-9:.6g}", data=data, clock_load=f"{clock_load:.6g}",
        tolerance="" if raw_only else "reltol=1e-4")


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def read_after(columns, name, n):
    """A search node's value once the update window of edge n is over."""
    at = edge(n) + WINDOW[1] + 0.5e-9
    if at > columns["time"][-1]:
        raise SearchError(f"record ends before edge {n}")
    return float(np.interp(at, columns["time"], columns[name]))


def raw_offsets(columns, members):
    """Offset of each comparator at code 16, as the input that cancels it,
    the sign the offset bench gives."""
    raw = {}
    for i in members:
        trip = read_after(columns, f"s{i}", RAW_EDGES[-1])
        if abs(trip) > 0.97 * RAW_SPAN:
            raise SearchError(f"comparator {i}: the trip point is at the end of the search range")
        raw[i] = -trip
    return raw


def nominal(runs):
    """For each source position, from the run of its nominal comparator
    ({comparator: columns}): the raw offset, the trim step, the code the
    search with shorted inputs ends on, and the offset of the conversion
    path over the cal path.

    The search ends on the code c whose cal offset is at most 0 while that
    of c + 1 is above, so it brackets the cal offset to one step. The path
    offset is taken from the middle of that bracket, which makes the model's
    own search land on the same code and leave the same residual."""
    found = {}
    for i in NOMINAL:
        columns = runs[i]
        raw = raw_offsets(columns, (i,))[i]
        end = read_after(columns, f"s{i}", END_EDGES[-1])
        if abs(end + raw - TRIM_JUMP) > 0.97 * END_SPAN:
            raise SearchError(f"comparator {i}: the trip point at code 0 is out of the search range")
        step = (end + raw) / MID_CODE
        if step <= 0:
            raise SearchError(f"comparator {i}: the trim step is not positive")
        final = read_after(columns, f"k{i}", TRIM_EDGES[-1])
        if abs(final - round(final)) > 0.05 or not 0 <= round(final) <= 31:
            raise SearchError(f"comparator {i}: trim code {final:.3f} after the search")
        code = int(round(final))
        found[position(i)] = {"raw": raw, "step": step, "code": code,
                              "path": raw + step * (code + 0.5 - MID_CODE),
                              "residual": raw + step * (code - MID_CODE)}
    return found
