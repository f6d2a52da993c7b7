"""Copied currents of the bias block, each output into its own block's input as in pll_core."""
import spicerun

DESIGN = {"ivco": 400e-6, "icp": 10e-6, "ivset": 10e-6}
NEEDED = ("bias", "vco", "cp", "vset", "lpf")


class BiasError(Exception):
    pass


def deck(header, vdd, iref=10e-6):
    """Operating point of bias feeding the oscillator at code 16, the pump at code 16 with both switches
    on their dumps, and the tap source holding vctl at its lowest tap."""
    probes = " ".join(f"i(Vsense_{name})" for name in DESIGN)
    return f"""* bias currents into their loads
{header.rstrip()}
{spicerun.option_line("pump")}
Vdd vdd 0 {vdd:g}
Vhi hi 0 {vdd:g}
Iref vdd iref {iref:g}
Xbias iref bias_ivco bias_icp bias_ivset vdd 0 bias
Vsense_ivco bias_ivco ivco 0
Vsense_icp bias_icp icp 0
Vsense_ivset bias_ivset ivset 0
Xvco vctl 0 0 0 0 hi outp outn ivco vdd 0 vco
Xcp 0 hi 0 hi vctl icp 0 0 0 0 hi vdd 0 cp
Xtap vctl hi 0 0 ivset vdd 0 vset
Xlpf vctl 0 lpf
.control
{spicerun.OPTRAN}
op
print {probes}
.endc
.end
"""


def read(text):
    """{output: current in amperes} from the deck's printed probes; a missing or garbled one raises."""
    currents = {}
    for name in DESIGN:
        try:
            currents[name] = spicerun.measured(text, f"i(vsense_{name})")
        except spicerun.SimulationError as error:
            raise BiasError(f"bias current {name}: {error}") from None
        if not currents[name] > 0 or currents[name] == float("inf"):
            raise BiasError(f"bias current {name} reads {currents[name]:g} A")
    return currents


def worst(runs):
    """runs: {seed: {output: amperes}}, seed 0 the nominal draw. Returns {output: signed error in percent of
    the design value, the largest in size over the runs} and the seed of the largest of all."""
    if not runs:
        raise BiasError("no bias runs")
    errors, seeds = {}, {}
    for name, design in DESIGN.items():
        for seed, currents in runs.items():
            error = 100 * (currents[name] / design - 1)
            if name not in errors or abs(error) > abs(errors[name]):
                errors[name], seeds[name] = error, seed
    largest = max(errors, key=lambda name: abs(errors[name]))
    return errors, seeds[largest]


def copy_error(runs):
    """The largest error in size, in percent of the design value, over every output and every run."""
    if not runs:
        raise BiasError("no bias runs")
    largest = None
    for seed, currents in runs.items():
        for name, design in DESIGN.items():
            value = currents.get(name) if isinstance(currents, dict) else None
            if not isinstance(value, (int, float)) or not 0 < value < float("inf"):
                raise BiasError(f"bias current {name} of seed {seed} reads {value!r}")
            error = abs(100 * (value / design - 1))
            largest = error if largest is None else max(largest, error)
    return largest


def figures(runs):
    """The printed bias figures: nominal currents in microamperes, worst errors and the worst seed."""
    size = copy_error(runs)
    errors, seed = worst(runs)
    nominal = runs[0]
    result = {f"bias_{name}_ua": nominal[name] * 1e6 for name in DESIGN}
    result.update({f"bias_{name}_error_pct": error for name, error in errors.items()})
    result["bias_copy_error_pct"] = size
    result["bias_worst_seed"] = seed
    return result


def measure(headers, folder):
    """headers: {seed: header text}, seed 0 the nominal netlist. Runs one operating point a draw."""
    vdd = spicerun.corner_param("vdd")
    spicerun.netlist_holding(NEEDED)
    jobs = [(deck(header, vdd), f"bias_seed{seed}") for seed, header in headers.items()]
    texts = spicerun.run_many([(text, name, folder) for text, name in jobs])
    return {seed: read(text) for seed, text in zip(headers, texts)}
