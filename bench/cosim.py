"""SPICE lines that put the mash3 modulator, built for ngspice d_cosim, into a deck."""

from pathlib import Path

import numpy as np

import waves

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "cosim"


class CosimError(RuntimeError):
    pass


def library_path(n_int=16, n_frac=5592405):
    return BUILD / f"mash3_{int(n_int)}_{int(n_frac)}.so"


def mash_lines(clock, outputs, reset=2e-9, n_int=16, n_frac=5592405, library=None, vdd="vdd", vss="vss",
               name="mash", clock_to_output=40e-12, edge=10e-12, buffers=True):
    """Deck lines for one modulator clocked by the analog node `clock`, driving the five analog nodes
    `outputs` (ratio[4] first) through kit buffers. `reset` is the analog node of rst_n, or the time at which
    a reset source of the deck's own is released. A deck can hold only one such instance, because two
    Verilator libraries in one ngspice run share their output state. Without `buffers` the bridge drives
    the outputs itself, which serves only a behavioural divider."""
    outputs = list(outputs)
    if len(outputs) != 5:
        raise CosimError(f"mash3 drives five ratio bits, not {len(outputs)}")
    library = Path(library) if library else library_path(n_int, n_frac)
    if not library.is_file():
        raise CosimError(f"{library} is missing; build it with 'make cosim'")

    lines = [f"* {name}: mash3 for n_int={n_int} n_frac={n_frac} in d_cosim"]

    # reset source
    # The reset falls just after time zero rather than starting low. The modulator's flops reset on a
    # falling rst_n, and d_cosim evaluates the model only on an input event, so a reset that is low from
    # the start resets nothing until a clock edge arrives, and a divider that starts late then receives
    # an undithered sequence.
    if isinstance(reset, (int, float)):
        if reset <= 3 * edge:
            raise CosimError(f"the reset release must come after {3 * edge:g} s")
        reset_node = f"{name}_rst_n"
        lines.append(f"V{name}_rst {reset_node} {vss} pwl(0 {{vdd}} {edge:.6g} {{vdd}} {2 * edge:.6g} 0 "
                     f"{reset:.6g} 0 {reset + edge:.6g} {{vdd}})")
    else:
        reset_node = reset

    # Every XSPICE delay is set because bridges and d_cosim default to 1 ns.
    bits = [f"{name}_r{4 - index}" for index in range(5)] if buffers else outputs
    lines += [
        f"A{name}_in [{reset_node} {clock}] [{name}_rst_d {name}_clk_d] {name}_adc",
        f".model {name}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12",
        f"A{name} [{name}_rst_d {name}_clk_d] [{' '.join(bit + '_d' for bit in bits)}] {name}_logic",
        f'.model {name}_logic d_cosim simulation="{library}" delay={clock_to_output:.6g}',
        f"A{name}_out [{' '.join(bit + '_d' for bit in bits)}] [{' '.join(bits)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={edge:.6g} t_fall={edge:.6g}",
    ]

    # With a maximum step of 1 ps, an XSPICE event that lands a rounding error away from a source
    # breakpoint ends the run with "Timestep too small". Merging breakpoints closer than 1 fs avoids it.
    lines.append(".option minbreak=1e-15")

    # Without a starting point for the bridge outputs the operating point can stop on a singular
    # matrix at a buffer's inner node before gmin stepping rescues it, and run_deck counts that as fatal.
    # A bridge that drives the outputs itself takes no .nodeset: ngspice then stops with "out of memory".
    if buffers:
        lines.append(".nodeset " + " ".join(f"v({bit})=0" for bit in bits))

    # kit buffers to the analog side
    if buffers:
        for bit, node in zip(bits, outputs):
            lines.append(f"X{name}_buf{bit[-1]} {vss} {vdd} {bit} {node} BUFx2_ASAP7_75t_L")

    return "\n".join(lines) + "\n"


def check_log(text):
    """ngspice carries on with the outputs stuck low when d_cosim can't load its library, and exits 0."""
    for line in text.splitlines():
        if "failed to load simulation binary" in line or "Cannot open shared library" in line:
            raise CosimError(f"d_cosim did not run: {line.strip()}")
    return text


def sample_ratios(time, clock, bits, vdd, lead=100e-12, margin=0.2):
    """Rising edges of `clock`, and the ratio word on `bits` (columns ratio[4] first) at `lead` before each.
    A bit further than margin * vdd from both rails at a sampling instant fails."""
    time = np.asarray(time, float)
    bits = np.asarray(bits, float)
    if bits.ndim != 2 or bits.shape != (time.size, 5):
        raise CosimError(f"expected five bit columns of {time.size} samples, got shape {bits.shape}")

    edges = waves.crossings(time, clock, vdd / 2)
    instants = edges - lead
    instants = instants[instants > time[0]]
    if instants.size == 0:
        raise CosimError("the clock has no rising edge to sample at")

    levels = np.column_stack([np.interp(instants, time, bits[:, column]) for column in range(5)])
    unsure = np.abs(levels - vdd / 2) < (0.5 - margin) * vdd
    if unsure.any():
        where = instants[np.flatnonzero(unsure.any(axis=1))[0]]
        raise CosimError(f"a ratio bit is between logic levels at {where:.4g} s")

    weights = 1 << np.arange(4, -1, -1)
    return instants + lead, (levels > vdd / 2).astype(int) @ weights
