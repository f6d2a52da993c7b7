"""The pump's two amplifiers: their tails and offsets over the window, and whether a run started settled."""

import numpy as np

import spicerun

# The pump idles between pulses with both currents in the dump node. Held up or down for good, the dump node
# would need the whole pump current from the buffer, which only has to supply it for a pulse, with Cdump's help.
STATES = {"idle": "lo hi lo hi"}
NODES = ("buftail", "amptail", "reptaildeg", "dump", "replica")
DEVICES = (("buffer", "nbuftail"), ("replica", "nreptail"))
OPERATING = ("ids", "vdssat")

# A replica loop that has settled holds its node within a few millivolts of out, and its gate still within a
# fraction of a millivolt over a cycle. The transient fallback leaves the node near 0 V and the gate slewing
# at about 0.6 mV/ns (ss at -40 C, mismatch seed 9), so both limits sit far from either case.
REPLICA_ERROR_LIMIT = 20e-3
VBP_DRIFT_LIMIT = 1e-3


class AmplifierError(spicerun.SimulationError):
    pass


def probes():
    names = []
    for state in STATES:
        names += [f"v(xcp{state}.{node})" for node in NODES]
        names += [f"@n.xcp{state}.{device}[{quantity}]" for _, device in DEVICES for quantity in OPERATING]
    return names


def tail_deck(header, options, vdd, window, points, code_pins, output="tails.txt"):
    """One .dc of the idle pump over the window, fed from bias as in the core."""
    low, high = window
    lines = ["pump amplifier tails over the control window", header, options,
             "Vdd vdd 0 {vdd}", "Vbias vbias 0 {vdd}", "Vbench vbench 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
             f"Vout vout 0 {(low + high) / 2:.5f}"]
    for state, switches in STATES.items():
        lines += [f"Iref{state} vbench iref{state} 10u",
                  f"Xbias{state} iref{state} vco{state} icp{state} vset{state} vbias 0 bias",
                  f"Nvco{state} vco{state} vco{state} 0 0 nmos_lvt l=20n nfin=40",
                  f"Nvset{state} vset{state} vset{state} svset{state} 0 nmos_lvt l=20n nfin=8",
                  f"Rvset{state} svset{state} 0 {{5k*rfac}}",
                  f"Xcp{state} {switches} vout icp{state} {code_pins} vdd 0 cp"]
    step = (high - low) / (points - 1)
    names = probes()
    lines += [".control", "save all " + " ".join(name for name in names if name.startswith("@")), spicerun.OPTRAN,
              f"dc Vout {low:.6f} {high + step / 2:.6f} {step:.6f}",
              f"wrdata {output} {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_tails(path, window, points):
    """Sweep voltages and {state: {quantity: array}}, checked to span the window in `points` points."""
    names = probes()
    volts, table = spicerun.read_wrdata(path, len(names))
    low, high = window
    if volts.size != points or abs(volts[0] - low) > 1e-6 or abs(volts[-1] - high) > 1e-6:
        raise AmplifierError(f"{path} does not cover {low:.3f} to {high:.3f} V in {points} points")
    if not np.all(np.isfinite(table)):
        raise AmplifierError(f"{path} holds values that are not finite")
    column = dict(zip(names, table.T))
    result = {}
    for state in STATES:
        node = {name: column[f"v(xcp{state}.{name})"] for name in NODES}
        entry = {"buffer_offset": node["dump"] - volts, "replica_offset": node["replica"] - volts,
                 "buffer_vds": node["buftail"], "replica_vds": node["amptail"] - node["reptaildeg"]}
        for amplifier, device in DEVICES:
            entry[f"{amplifier}_ids"] = column[f"@n.xcp{state}.{device}[ids]"]
            entry[f"{amplifier}_vdsat"] = column[f"@n.xcp{state}.{device}[vdssat]"]
            if np.any(entry[f"{amplifier}_ids"] <= 0):
                raise AmplifierError(f"{path}: the {amplifier} tail carries no current in the {state} state")
        result[state] = entry
    return volts, result


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.ravel(values)
    return float(values[np.argmax(np.abs(values))])


def tail_figures(tails):
    """Each tail's least and greatest current and its least margin over saturation (drain-source voltage less
    the model's saturation voltage) over the window, and the amplifiers' offsets."""
    figures = {}
    for amplifier, _ in DEVICES:
        current = np.concatenate([entry[f"{amplifier}_ids"] for entry in tails.values()])
        margin = np.concatenate([entry[f"{amplifier}_vds"] - entry[f"{amplifier}_vdsat"] for entry in tails.values()])
        figures[f"{amplifier}_tail_min_ua"] = float(current.min()) * 1e6
        figures[f"{amplifier}_tail_max_ua"] = float(current.max()) * 1e6
        figures[f"{amplifier}_tail_margin_mv"] = float(margin.min()) * 1e3
    buffer = np.concatenate([entry["buffer_offset"] for entry in tails.values()])
    figures["buffer_offset_max_mv"] = float(buffer.max()) * 1e3
    figures["buffer_offset_min_mv"] = float(buffer.min()) * 1e3
    figures["replica_offset_mv"] = worst([entry["replica_offset"] for entry in tails.values()]) * 1e3
    return figures


def tail_table(volts, tails, state="idle"):
    entry = tails[state]
    rows = [f"out_v  buffer_tail_ua  buffer_margin_mv  replica_tail_ua  replica_margin_mv  buffer_offset_mv ({state})"]
    for index, volt in enumerate(volts):
        rows.append(f"{volt:.4f}  {entry['buffer_ids'][index] * 1e6:14.2f}  "
                    f"{(entry['buffer_vds'][index] - entry['buffer_vdsat'][index]) * 1e3:16.1f}  "
                    f"{entry['replica_ids'][index] * 1e6:15.3f}  "
                    f"{(entry['replica_vds'][index] - entry['replica_vdsat'][index]) * 1e3:17.1f}  "
                    f"{entry['buffer_offset'][index] * 1e3:+16.2f}")
    return "\n".join(rows)


def settled_nodes(instances, volts):
    """A .nodeset that starts each pump's replica node and dump node at its own output voltage. Without it
    Newton lost the replica loop under some mismatch seeds (ss at -40 C seed 9, ff with the passives at 1.15
    seed 8), and the transient fallback left the replica amplifier slewing."""
    return ".nodeset " + " ".join(f"v({instance}.{node})={volt:.5f}" for instance, volt in zip(instances, volts)
                                  for node in ("replica", "dump"))


def replica_probes(instances):
    return [f"v({instance}.replica)" for instance in instances] + [f"v({instance}.vbp)" for instance in instances]


def check_settled(time, replica, vbp, volts, start, stop):
    """Worst replica error against out and worst drift of the replica amplifier's output over start to stop,
    for columns of replica and vbp, one a window point. A run that started unsettled raises."""
    replica, vbp = np.asarray(replica, float), np.asarray(vbp, float)
    replica, vbp = (replica[:, None] if replica.ndim == 1 else replica), (vbp[:, None] if vbp.ndim == 1 else vbp)
    volts, time = np.atleast_1d(np.asarray(volts, float)), np.asarray(time, float)
    if replica.shape != vbp.shape or replica.shape[1] != volts.size or replica.shape[0] != len(time):
        raise AmplifierError("replica and vbp columns do not match the window points")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[0] > start or time[-1] < stop:
        raise AmplifierError(f"the run does not cover {start:g} to {stop:g} s")
    if not (np.all(np.isfinite(replica[inside])) and np.all(np.isfinite(vbp[inside]))):
        raise AmplifierError("replica or vbp is not finite")
    error = worst(replica[inside] - volts)
    first, last = np.flatnonzero(inside)[[0, -1]]
    drift = worst(vbp[last] - vbp[first])
    if abs(error) > REPLICA_ERROR_LIMIT or abs(drift) > VBP_DRIFT_LIMIT:
        raise AmplifierError(f"the replica loop had not settled: replica {error * 1e3:+.1f} mV from out, vbp moved "
                             f"{drift * 1e3:+.2f} mV over the judged cycle")
    return error, drift


def settle_time(time, value, event, final_start, share=0.01):
    """Time from `event` until `value` stays within `share` of its final value, the mean from final_start on."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size != value.size or time.size < 3 or not np.all(np.isfinite(value)):
        raise AmplifierError("settling record is empty, garbled or not finite")
    if not time[0] <= event < final_start < time[-1]:
        raise AmplifierError("the event and the final stretch do not lie inside the record in order")
    final = value[time >= final_start].mean()
    if final == 0:
        raise AmplifierError("the final value is zero")
    after = time >= event
    outside = after & (np.abs(value - final) > share * abs(final))
    if np.any(outside & (time >= final_start)):
        raise AmplifierError("the value had not settled by the final stretch")
    if not np.any(outside):
        return 0.0, final
    return float(time[outside][-1] - event), final
