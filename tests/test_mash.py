"""mash3: the Python model, the RTL against it under Icarus, and the d_cosim library in ngspice."""

import os
import re
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import cosim
import mash
import spicerun

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
CASES = ROOT / "tests" / "cases"

# (n_int, n_frac): 16 + 1/3, 12.8, 19.2, 16 + 1/1024, 16 + 1/2
CHANNELS = [(16, 5592405), (12, 13421773), (19, 3355443), (16, 16384), (16, 8388608)]


# model

@pytest.mark.parametrize("n_int, n_frac", CHANNELS + [(16, 1), (16, (1 << 24) - 1), (13, 8388608)])
def test_mean_ratio_is_the_channel(n_int, n_frac):
    cycles = 1 << 16
    mean = mash.ratios(n_int, n_frac, cycles).mean()
    assert abs(mean - (n_int + n_frac / 2**24)) < 4 / cycles


@pytest.mark.parametrize("n_int, n_frac", CHANNELS + [(16, 1), (16, (1 << 24) - 1), (16, 1 << 20)])
def test_offset_stays_within_minus_3_and_plus_4(n_int, n_frac):
    offset = mash.ratios(n_int, n_frac, 1 << 16) - n_int
    assert offset.min() >= -3 and offset.max() <= 4


def test_offset_reaches_both_ends():
    offsets = mash.ratios(16, 9999999, 1 << 16) - 16
    assert offsets.min() == -3 and offsets.max() == 4


def test_first_ratios_of_one_third():
    assert list(mash.ratios(16, 5592405, 12)) == [16, 16, 17, 16, 16, 17, 16, 17, 15, 17, 16, 17]


def chained_ratios(n_int, n_frac, cycles, dither=1):
    """The MASH with its three adders chained in one cycle, from 1 in the first accumulator."""
    acc, carries, last, out = [int(dither), 0, 0], [0, 0, 0], [0, 0, 0], []
    bits = dither_bits(cycles) if dither and n_frac else np.zeros(cycles + 1, dtype=np.int64)
    for edge in range(cycles):
        out.append(n_int + carries[0] + carries[1] - last[1] + carries[2] - 2 * last[2] + last[0])
        total = [acc[0] + n_frac + int(bits[edge + 1])]
        total += [acc[1] + total[0] % 2**24]
        total += [acc[2] + total[1] % 2**24]
        # last[0] holds the third carry of two edges before
        last = [last[2], carries[1], carries[2]]
        carries = [value >> 24 for value in total]
        acc = [value % 2**24 for value in total]
    return out


@pytest.mark.parametrize("n_int, n_frac", CHANNELS + [(16, (1 << 24) - 1), (16, (1 << 24) - 2), (16, 1 << 23),
                                                      (16, (1 << 23) - 1), (16, 1), (17, 0), (16, 9999999)])
@pytest.mark.parametrize("dither", [1, 0])
def test_pipeline_gives_the_chained_sequence(n_int, n_frac, dither):
    assert list(mash.ratios(n_int, n_frac, 1 << 14, dither)) == chained_ratios(n_int, n_frac, 1 << 14, dither)


def test_chained_reference_starts_as_recorded():
    assert chained_ratios(16, 5592405, 12) == [16, 16, 17, 16, 16, 17, 16, 17, 15, 17, 16, 17]


def dither_bits(cycles):
    """The LFSR bit that the first accumulator adds on edges 1 to `cycles`, drawn apart from the model."""
    bits, state = np.zeros(cycles + 1, dtype=np.int64), 1
    for edge in range(1, cycles + 1):
        bits[edge] = state & 1
        state = ((state << 1) | ((state >> 22 ^ state >> 17) & 1)) & ((1 << 23) - 1)
    return bits


def first_carries(n_frac, cycles):
    """Carries of the chained first accumulator on edges 0 to `cycles`, from 1 at edge 0."""
    total = 1 + n_frac * np.arange(cycles + 1, dtype=np.int64) + np.cumsum(dither_bits(cycles))
    return np.diff(np.concatenate(([0], total // 2**24)))


def shaping_residual(sequence, n_int, n_frac):
    """Triple running sum of the ratio less the dithered word that its first carry took, in periods, less
    its best quadratic. With (1 - z^-1)^3 shaping the sum is the last accumulator's residue, inside one
    period, plus a quadratic that the start sets."""
    taken = dither_bits(len(sequence))[:len(sequence)]
    error = np.asarray(sequence, float) - n_int - (n_frac + taken) / 2**24
    total = np.cumsum(np.cumsum(np.cumsum(error)))
    time = np.arange(total.size) / total.size
    return total - np.polyval(np.polyfit(time, total, 2), time)


@pytest.mark.parametrize("n_int, n_frac", CHANNELS + [(16, 9999999), (16, 1)])
def test_noise_is_shaped_third_order(n_int, n_frac):
    residual = shaping_residual(mash.ratios(n_int, n_frac, 1 << 16), n_int, n_frac)
    assert np.ptp(residual) < 1.1


@pytest.mark.parametrize("n_frac", [5592405, 1 << 14])
def test_shaping_residual_grows_on_a_first_carry_one_edge_early(n_frac):
    # The first carry through one delay where the RTL has two, so the ratio after edge k takes the carry
    # that the chained MASH makes on edge k + 1. That leaves (1 - z^-1)^2 of the first residue, whose sum
    # drifts far on 1/3 and 1/1024 (and stays within a few periods on fractions such as 1/16, where the
    # first residue is nearly periodic).
    cycles = 1 << 16
    carry1 = first_carries(n_frac, cycles)
    sequence = mash.ratios(16, n_frac, cycles)
    early = sequence - carry1[:cycles] + carry1[1:]
    assert np.ptp(shaping_residual(sequence, 16, n_frac)) < 1.1
    assert np.ptp(shaping_residual(early, 16, n_frac)) > 100


def test_quarter_does_not_repeat():
    # the reset LSB alone leaves 1/4 nearly periodic; the random LSB breaks even the long period
    assert mash.first_repeat(mash.ratios(16, 1 << 22, 1 << 18)) is None


def test_integer_channel_stays_put():
    assert set(mash.ratios(17, 0, 4096)) == {17}


def test_sixteenth_does_not_repeat():
    # no period up to 2^18 over the second half of 2^20 cycles
    assert mash.first_repeat(mash.ratios(16, 1 << 20, 1 << 20)) is None


@pytest.mark.parametrize("n_frac, period", [(1 << 20, 32), (1 << 23, 4)])
def test_plain_mash_repeats_without_dither(n_frac, period):
    assert mash.first_repeat(mash.ratios(16, n_frac, 1 << 12, dither=0)) == period


def test_first_repeat_finds_a_known_period():
    pattern = np.array([16, 17, 15, 16, 18, 14, 16])
    sequence = np.concatenate([np.arange(40) % 5, np.tile(pattern, 300)])
    assert mash.first_repeat(sequence) == pattern.size
    assert mash.first_repeat(np.tile([16, 17], 100)) == 2
    assert mash.first_repeat(np.random.default_rng(7).integers(13, 20, 4000)) is None


@pytest.mark.parametrize("n_int, n_frac", [(16, 5592405), (12, 13421773), (19, 3355443), (16, 8388608)])
def test_mean_phase_lags_by_the_fraction(n_int, n_frac):
    # The ratio register delays the noise-shaped word by one cycle, so the first ratio is n_int alone.
    assert mash.mean_quantization_phase(n_int, n_frac) == pytest.approx(-n_frac / 2**24, abs=2e-3)


def test_phase_sums_ratio_error():
    phase = mash.quantization_phase(16, 5592405, 8)
    expected = np.cumsum([Fraction(int(r)) - Fraction(16) - Fraction(5592405, 2**24)
                          for r in mash.ratios(16, 5592405, 8)])
    assert np.allclose(phase, [float(value) for value in expected], atol=1e-12)
    assert phase[2] == pytest.approx(1 - 3 * 5592405 / 2**24)


def test_phase_stays_bounded_over_a_long_run():
    phase = mash.quantization_phase(12, 13421773, 1 << 16)
    assert np.abs(phase).max() < 4


@pytest.mark.parametrize("ratio, word", [(12.8, (12, 13421773)), (19.2, (19, 3355443)),
                                         (Fraction(49, 3), (16, 5592405)), (16 + 1 / 1024, (16, 16384))])
def test_channel_words(ratio, word):
    assert mash.channel(ratio) == word


@pytest.mark.parametrize("n_int, n_frac", [(32, 0), (16, 1 << 24), (-1, 0), (16, 0.5)])
def test_bad_channel_fails(n_int, n_frac):
    with pytest.raises(mash.ChannelError):
        mash.ratios(n_int, n_frac, 4)


# RTL under Icarus

def run_testbench(tmp_path, n_int, n_frac, next_word=(17, 4194304)):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-Ptb_mash3.N_INT={n_int}", f"-Ptb_mash3.N_FRAC={n_frac}",
                    f"-Ptb_mash3.NEXT_INT={next_word[0]}", f"-Ptb_mash3.NEXT_FRAC={next_word[1]}",
                    str(ROOT / "rtl" / "mash3.sv"), str(ROOT / "tests" / "rtl" / "tb_mash3.sv")],
                   check=True, capture_output=True, text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=300)
    printed = {"reset": [], "run": [], "hold": [], "restart": [], "ack": [], "switch": []}
    for tag, value in re.findall(r"^(reset|run|hold|restart|ack|switch) (\S+)$", done.stdout, re.M):
        printed[tag].append(int(value))
    return printed


# hold and the channel request each pass two synchronizer flops
SYNC = 2


@pytest.mark.parametrize("n_int, n_frac", CHANNELS + [(16, (1 << 24) - 1), (16, (1 << 24) - 2), (16, (1 << 23) - 1), (17, 0)])
def test_rtl_matches_model(tmp_path, n_int, n_frac):
    printed = run_testbench(tmp_path, n_int, n_frac)
    assert printed["reset"] == [mash.RESET_RATIO]
    assert len(printed["run"]) == 4096
    assert printed["run"] == list(mash.ratios(n_int, n_frac, 4096))
    assert printed["hold"] == list(mash.ratios(n_int, n_frac, 4096 + SYNC)[-SYNC:]) + [n_int] * (8 - SYNC)
    assert printed["restart"] == [n_int] * SYNC + list(mash.ratios(n_int, n_frac, 64 - SYNC))


def test_channel_word_crosses_whole(tmp_path):
    printed = run_testbench(tmp_path, 16, 5592405, next_word=(13, 8388608))
    # the acknowledge returns on the edge after the synchronized request and then stays
    assert printed["ack"] == [0] * SYNC + [1] * (8 - SYNC)
    assert printed["switch"] == [13] * SYNC + list(mash.ratios(13, 8388608, 64 - SYNC))


def test_cosim_wrapper_runs_the_sequence_from_reset(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-Ptb_mash3_cosim.N_INT=12", "-Ptb_mash3_cosim.N_FRAC=13421773",
                    str(ROOT / "rtl" / "mash3.sv"), str(ROOT / "rtl" / "mash3_cosim.sv"),
                    str(ROOT / "tests" / "rtl" / "tb_mash3_cosim.sv")], check=True, capture_output=True, text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=120)
    assert re.findall(r"^reset (\d+)$", done.stdout, re.M) == [str(mash.RESET_RATIO)]
    assert [int(value) for value in re.findall(r"^run (\d+)$", done.stdout, re.M)] == list(mash.ratios(12, 13421773, 512))


# d_cosim in ngspice

def kit_cells(names):
    """Kit cells for a deck, with the port order of the kit's .sp and OSDI device names."""
    text = (PDK / "netlist" / "asap7sc7p5t_28_L.cdl").read_text()
    cells = []
    for name in names:
        found = re.search(rf"^\.SUBCKT {name} (.*?)\n(.*?)^\.ENDS", text, re.M | re.S)
        assert found, f"{name} is not in the kit's CDL"
        ports = found[1].split()
        assert sorted(ports) == ["A", "VDD", "VSS", "Y"], f"{name} has ports {ports}"
        devices = [re.sub(r"^M", "N", re.sub(r"\s+w=\S+", "", line)) for line in found[2].splitlines() if line.strip()]
        cells += [f".subckt {name} VSS VDD A Y", *devices, ".ends"]
    return "\n".join(cells) + "\n"


def cosim_deck(library, cycles, release=5e-9, period=4e-9, n_int=16, n_frac=5592405):
    stop = release + (cycles + 3) * period
    mash_lines = cosim.mash_lines("fdiv", ["n4", "n3", "n2", "n1", "n0"], reset=release, n_int=n_int, n_frac=n_frac,
                                  library=library)
    return f"""mash3 in d_cosim against a 250 MHz clock
.include "{PDK / 'models' / 'ngspice' / '7nm_TT.pm'}"
.temp 25
.param vdd=0.7 cwire=0.15f
{kit_cells(["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"])}
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* clock through a kit inverter
Vclock clock_source vss pulse(0 {{vdd}} {period / 2:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})
Rclock clock_source clock_in 200
Xclock vss vdd clock_in fdiv INVx2_ASAP7_75t_L
Cfdiv fdiv vss 0.5f

{mash_lines}
* one divider modulus input on each bit
Cn4 n4 vss 0.6f
Cn3 n3 vss 0.6f
Cn2 n2 vss 0.6f
Cn1 n1 vss 0.6f
Cn0 n0 vss 0.6f

.option method=trap
.tran 1p {stop:.6g} 0 5p
.control
run
wrdata ratio_bits.txt v(fdiv) v(n4) v(n3) v(n2) v(n1) v(n0)
.endc
.end
"""


def test_cosim_matches_model(tmp_path):
    library = cosim.library_path(16, 5592405)
    assert library.is_file(), f"{library} is missing: run 'make cosim' first"

    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {PDK / 'models' / 'osdi' / 'bsimcmg.osdi'}\n")
    release, cycles = 5e-9, 200
    log = spicerun.run_deck(cosim_deck(library, cycles, release), "mash_cosim", folder=tmp_path, minutes=5)
    cosim.check_log(log)

    time, values = spicerun.read_wrdata(tmp_path / "ratio_bits.txt", 6)
    edges, sampled = cosim.sample_ratios(time, values[:, 0], values[:, 1:], 0.7)
    first = int(np.searchsorted(edges, release))
    assert list(sampled[:first + 1]) == [mash.RESET_RATIO] * (first + 1)
    after = sampled[first + 1:]
    assert after.size >= cycles
    assert list(after) == list(mash.ratios(16, 5592405, after.size))


def test_missing_library_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="missing"):
        cosim.mash_lines("fdiv", ["a", "b", "c", "d", "e"], library=tmp_path / "nothing.so")


def test_four_outputs_fail(tmp_path):
    library = tmp_path / "mash.so"
    library.write_bytes(b"")
    with pytest.raises(cosim.CosimError, match="five"):
        cosim.mash_lines("fdiv", ["a", "b", "c", "d"], library=library)


def test_lines_keep_bit_order(tmp_path):
    library = tmp_path / "mash.so"
    library.write_bytes(b"")
    lines = cosim.mash_lines("fdiv", ["b4", "b3", "b2", "b1", "b0"], reset="rst_n", library=library)
    assert "[rst_n fdiv]" in lines
    assert re.search(r"^Xmash_buf4 vss vdd mash_r4 b4 BUFx2_ASAP7_75t_L$", lines, re.M)
    assert re.search(r"^Xmash_buf0 vss vdd mash_r0 b0 BUFx2_ASAP7_75t_L$", lines, re.M)
    assert "Vmash_rst" not in lines


def test_log_with_unloaded_library_fails():
    text = (CASES / "mash_unloaded.log").read_text()
    with pytest.raises(cosim.CosimError, match="did not run"):
        cosim.check_log(text)
    assert cosim.check_log("Total analysis time (seconds) = 1.1\n")


# sampling the ratio bits

def bit_waves(words, period=4e-9, vdd=0.7, step=10e-12, offset=1e-9):
    """A clock with rising edges at offset + k * period, and bits that change 300 ps after each edge."""
    time = np.arange(0, offset + len(words) * period, step)
    clock = np.where(((time - offset) % period) < period / 2, vdd, 0.0)
    clock[time < offset] = 0.0
    index = np.clip(np.floor((time - offset - 300e-12) / period).astype(int), -1, len(words) - 1)
    current = np.where(index < 0, 16, np.asarray(words)[np.maximum(index, 0)])
    bits = ((current[:, None] >> np.arange(4, -1, -1)) & 1) * vdd
    return time, clock, bits.astype(float)


def test_sampling_reads_the_word_before_each_edge():
    words = [17, 14, 19, 9, 23, 16]
    time, clock, bits = bit_waves(words)
    edges, sampled = cosim.sample_ratios(time, clock, bits, 0.7)
    assert edges[:2] == pytest.approx([1e-9, 5e-9], abs=20e-12)
    assert list(sampled) == [16] + words[:-1]


def test_sampling_keeps_msb_first():
    time, clock, bits = bit_waves([1, 16, 2, 8])
    _, sampled = cosim.sample_ratios(time, clock, bits, 0.7)
    assert list(sampled) == [16, 1, 16, 2]
    _, reversed_bits = cosim.sample_ratios(time, clock, bits[:, ::-1], 0.7)
    assert list(reversed_bits) == [1, 16, 1, 8]


def test_sampling_fails_on_a_bit_at_mid_rail():
    time, clock, bits = bit_waves([17, 14, 19])
    bits[(time > 6e-9) & (time < 9.5e-9), 2] = 0.35
    with pytest.raises(cosim.CosimError, match="between logic levels"):
        cosim.sample_ratios(time, clock, bits, 0.7)


def test_sampling_fails_on_missing_columns_or_clock():
    time, clock, bits = bit_waves([17, 14])
    with pytest.raises(cosim.CosimError, match="five bit columns"):
        cosim.sample_ratios(time, clock, bits[:, :4], 0.7)
    with pytest.raises(cosim.CosimError, match="no rising edge"):
        cosim.sample_ratios(time, np.zeros_like(time), bits, 0.7)
