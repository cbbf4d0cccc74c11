"""Review cases shown by simulation."""

import time
from pathlib import Path

import numpy as np

from zarc.cells import load_cells
from zarc.kit import load_kit, read_kit_arc, read_subcircuit_ports
from zarc.measure import crossing
from zarc.runner import Deck, Runner, fill
from zarc.stimulus import common_values, full_ramp, node_name

GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"
LATCH_CELL = "sky130_fd_sc_hd__dlxbn_1"

# the third slew of the kit's CLK to GCLK index, 0.0531329 ns at tt
SLEW_POSITION = 2
LOAD_PF = 0.005

# GATE to CLK offsets, 50% crossing to 50% crossing; the runt window is narrower
# than a coarse step, so the step where GCLK's final value turns is swept again
COARSE_OFFSETS_PS = range(300, -1, -10)
FINE_STEP_PS = 1
CLOCK_START_PS = 400
STOP_PS = 1400
MAX_STEP_PS = 1

# a node counts as at a rail within this share of vdd
RAIL_SHARE = 0.1

# the latch's D levels
LEVELS = (0, 1)


def ramp(start_ps: float, full_ps: float, first: float, second: float) -> str:
    """A pwl list in seconds: first, then a straight ramp to second held to the stop.

    ngspice 45 can stop with 'timestep too small' at a breakpoint exactly half a
    maximum step from the one before, so each ramp starts on a whole picosecond
    and times are printed with 12 significant digits.
    """
    pairs = [(0.0, first), (start_ps, first), (start_ps + full_ps, second), (STOP_PS, second)]
    return " ".join(f"{moment * 1e-12:.12g} {level:.6g}" for moment, level in pairs)


def gate_runt_deck(kit, offsets_ps, tag: str) -> Deck:
    """One deck of GATE falls at the given offsets before a CLK rise."""
    thresholds = kit.thresholds()
    vdd = kit.corner.vdd
    latch_node = f"xdut.{load_cells()[GATE_CELL].storage['M0']}"

    # ramps of the kit's slew
    slew = read_kit_arc(kit, GATE_CELL, "GCLK", "CLK").input_slews[SLEW_POSITION]
    clock_full_ps = full_ramp(slew, thresholds, "rise") * 1e3
    gate_full_ps = full_ramp(slew, thresholds, "fall") * 1e3
    clock_middle_ps = CLOCK_START_PS + clock_full_ps * thresholds.input_pct("rise") / 100.0
    gate_to_middle_ps = gate_full_ps * (100.0 - thresholds.input_pct("fall")) / 100.0

    # one point for each offset
    gate_ramps = [ramp(round(clock_middle_ps - offset - gate_to_middle_ps), gate_full_ps, vdd, 0.0) for offset in offsets_ps]
    points = []
    for gate_ramp in gate_ramps:
        points += [
            f"alter @vgate[pwl] = [ {gate_ramp} ]",
            f"tran {MAX_STEP_PS}p {STOP_PS}p 0 {MAX_STEP_PS}p",
            f"write ${{raw}} v(clk) v(gate) v(gclk) v({latch_node})",
        ]
    text = fill(
        "gate_runt.sp",
        **common_values(kit, GATE_CELL),
        ports=" ".join(node_name(port) for port in read_subcircuit_ports(kit, GATE_CELL)),
        load=f"{LOAD_PF * 1e-12:.6g}",
        clock_ramp=ramp(CLOCK_START_PS, clock_full_ps, 0.0, vdd),
        first_gate_ramp=gate_ramps[0],
        points="\n".join(points),
    )
    return Deck(f"{GATE_CELL}.gate_runt.{tag}", text, points=len(gate_ramps), writes=len(gate_ramps))


def gate_runt_sweep(kit, runner: Runner, offsets_ps, tag: str) -> list[tuple[float, float, float]]:
    """Measured offset, GCLK peak after the CLK edge and GCLK final value of each point."""
    vdd = kit.corner.vdd
    latch_node = f"xdut.{load_cells()[GATE_CELL].storage['M0']}"

    # run the sweep
    started = time.monotonic()
    result = runner.run(gate_runt_deck(kit, offsets_ps, tag))
    print(f"{tag} sweep: {len(result.plots)} offsets in {time.monotonic() - started:.1f} s")

    # measure each offset
    middle = vdd / 2
    rows = []
    for plot in result.plots:
        moments = plot.trace("time")
        clock_time = crossing(moments, plot.trace("v(clk)"), middle, "rise")
        gate_time = crossing(moments, plot.trace("v(gate)"), middle, "fall")
        offset_ps = (clock_time - gate_time) * 1e12
        gclk = plot.trace("v(gclk)")
        peak = float(np.max(gclk[moments >= clock_time]))
        final = float(gclk[-1])
        latch_final = float(plot.trace(f"v({latch_node})")[-1])
        print(f"offset {offset_ps:6.1f} ps: GCLK peak {peak:.4f} V, final {final:.4f} V (M0 final {latch_final:.4f} V)")
        rows.append((offset_ps, peak, final))
    return rows


def gate_runt_decks(build: Path) -> list[Deck]:
    """The coarse sweep; the fine one follows from its results."""
    return [gate_runt_deck(load_kit("sky130hd", "tt"), COARSE_OFFSETS_PS, "coarse")]


def test_gate_runt(shared_runner):
    """GATE falling just before CLK rises gives a GCLK runt that ends low.

    A criterion on GCLK's final value alone accepts these offsets. Constraint
    bisection (not built yet) must pass an offset only where GCLK stays within
    10% of vdd of its old rail throughout, here low from the CLK edge to the stop.
    """
    kit = load_kit("sky130hd", "tt")
    vdd = kit.corner.vdd

    # sweep the offsets in coarse steps
    coarse = gate_runt_sweep(kit, shared_runner, COARSE_OFFSETS_PS, "coarse")

    # find the step where GCLK's final value turns high
    flip = next((position for position, (_, _, final) in enumerate(coarse) if final > (1 - RAIL_SHARE) * vdd), None)
    assert flip is not None and flip > 0, "the coarse sweep has no step from GCLK ending low to GCLK ending high"
    assert coarse[flip - 1][2] < RAIL_SHARE * vdd, f"GCLK ends at {coarse[flip - 1][2]:.3f} V, neither low nor high"
    after, before = COARSE_OFFSETS_PS[flip - 1], COARSE_OFFSETS_PS[flip]
    print(f"GCLK ends low at {after} ps and high at {before} ps")

    # sweep that step in fine steps
    fine = gate_runt_sweep(kit, shared_runner, range(after - FINE_STEP_PS, before, -FINE_STEP_PS), "fine")

    # check the runt window exists
    runts = [(offset, peak) for offset, peak, final in coarse + fine if peak > RAIL_SHARE * vdd and final < RAIL_SHARE * vdd]
    assert runts, "no offset gives a GCLK runt that ends low"
    offsets = [offset for offset, _ in runts]
    offset_ps, peak = max(runts, key=lambda runt: runt[1])
    print(f"runt window {min(offsets):.1f} ps to {max(offsets):.1f} ps; highest runt {peak:.4f} V ({peak / vdd:.0%} of vdd) at {offset_ps:.1f} ps")


def latch_sense_deck(kit) -> Deck:
    """dlxbn_1 with GATE_N low, one instance for each D level."""
    ports = read_subcircuit_ports(kit, LATCH_CELL)
    instances, traces = [], []
    for value in LEVELS:
        prefix = f"d{value}_"
        instances.append(f"x{prefix}dut {' '.join(node_name(port, prefix) for port in ports)} {LATCH_CELL}")
        instances.append(f"v{prefix}d {node_name('D', prefix)} 0 {kit.corner.vdd * value:g}")
        instances.append(f"v{prefix}gate_n {node_name('GATE_N', prefix)} 0 0")
        traces += [f"v({node_name(pin, prefix)})" for pin in ("D", "Q", "Q_N")]
    text = fill("latch_sense.sp", **common_values(kit, LATCH_CELL), instances="\n".join(instances), traces=" ".join(traces))
    return Deck(f"{LATCH_CELL}.latch_sense", text)


def latch_sense_decks(build: Path) -> list[Deck]:
    return [latch_sense_deck(load_kit("sky130hd", "tt"))]


EARLY_DECKS = {"test_gate_runt": gate_runt_decks, "test_dlxbn_d_to_q_sense": latch_sense_decks}


def test_dlxbn_d_to_q_sense(shared_runner):
    """dlxbn_1 with GATE_N low: Q follows D and Q_N inverts it.

    A ring predictor (not built yet) must count dlxbn_1 D to Q as non-inverting.
    """
    kit = load_kit("sky130hd", "tt")
    vdd = kit.corner.vdd

    # run the operating point
    started = time.monotonic()
    result = shared_runner.run(latch_sense_deck(kit))
    print(f"ran in {time.monotonic() - started:.1f} s")
    plot = result.plots[0]

    # check Q follows D and Q_N inverts it
    for value in LEVELS:
        prefix = f"d{value}_"
        d, q, q_n = (float(plot.trace(f"v({node_name(pin, prefix)})")[0]) for pin in ("D", "Q", "Q_N"))
        print(f"D {d:.4f} V: Q {q:.4f} V, Q_N {q_n:.4f} V")
        assert abs(q - vdd * value) < RAIL_SHARE * vdd, f"D = {value}: Q is {q:.4f} V"
        assert abs(q_n - vdd * (1 - value)) < RAIL_SHARE * vdd, f"D = {value}: Q_N is {q_n:.4f} V"
