import heapq
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import choose  # noqa: E402
import eight_path  # noqa: E402
import kd1s  # noqa: E402
import model_bench  # noqa: E402

READ, SAMPLE, DECIDE, OPEN, CLOSE = -1, 0, 1, 2, 3
SAMPLES = 3000


def python_simulate(loop, rail, samples, start=None, forced=None, sampled=None, ahead=0.0):
    """The event loop as the model ran it in Python, the reference for the kernel."""
    if forced is not None:
        forced = np.asarray(forced)
    paths, period = loop.paths, loop.period
    rails = kd1s.rail_samples(loop, rail, samples)
    events = []
    for n in range(samples + paths):
        path = n % paths
        base = n * period
        events.append((base + loop.sample_delay[path], SAMPLE, path, n))
        if sampled is not None:
            events.append((base + loop.sample_delay[path] - ahead, READ, path, n))
        events.append((base + loop.window_open[path], OPEN, path, n))
        events.append((base + loop.window_open[path] + loop.window_width[path], CLOSE, path, n))
    heapq.heapify(events)

    stepper = kd1s.Stepper(loop)
    state = np.zeros(stepper.system.size) if start is None else np.asarray(start, dtype=float)
    inputs = np.zeros(stepper.system.inputs)
    inputs[paths + 1] = 1.0
    changed = -np.inf
    active = [False] * paths
    held = np.zeros(paths, dtype=np.int8)
    pending = [None] * paths
    bits = np.zeros(samples + paths, dtype=np.int8)
    out1_range = [0.0, 0.0]
    out2_range = [0.0, 0.0]
    time = 0.0

    def assist(bit):
        if loop.branches is not None:
            inputs[paths + 4] = loop.reference(1 - bit) - loop.vcm

    while events:
        when, kind, path, n = heapq.heappop(events)
        if n >= samples:
            break
        span = when - time
        if span > 0:
            slot = min(int(0.5 * (when + time) / period), len(rails) - 1)
            vrefn = loop.vrefn
            if loop.vref_ohm > 0:
                sunk = (loop.vcm - loop.vrefn) / loop.roff - sum(inputs[1 + k] for k in range(paths)
                                                                 if active[k] and inputs[1 + k] < 0)
                vrefn += loop.vref_ohm * sunk
            inputs[0] = (rails[slot] - loop.vcm) / loop.rin + (vrefn - loop.vcm) / loop.roff
            state = stepper.advance(state, inputs, span, time - changed)
            time = when
        out1, out2 = stepper.outputs(state, inputs)
        out1_range = [min(out1_range[0], out1), max(out1_range[1], out1)]
        out2_range = [min(out2_range[0], out2), max(out2_range[1], out2)]

        if kind == READ:
            sampled.append(out2)
        elif kind == SAMPLE and forced is not None:
            held[path] = bits[n] = forced[n]
        elif kind == SAMPLE:
            overdrive = out2 - loop.comparator_offset[path]
            bit = 1 if overdrive > 0 else 0
            decided = when + loop.decision_time(path, overdrive)
            opens = n * period + loop.window_open[path]
            if decided > when + loop.clock_high:
                pending[path] = None
            elif decided <= opens:
                held[path] = bit
            else:
                pending[path] = (bit, n)
                if decided < opens + loop.window_width[path]:
                    heapq.heappush(events, (decided, DECIDE, path, n))
            bits[n] = held[path]
        elif kind == DECIDE:
            bit, sample = pending[path]
            held[path] = bit
            bits[sample] = bit
            inputs[1 + path] = loop.drive(path, bit)
            assist(bit)
            changed = when
        elif kind == OPEN:
            active[path] = True
            inputs[1 + path] = loop.drive(path, held[path])
            assist(held[path])
            changed = when
        else:
            active[path] = False
            inputs[1 + path] = 0.0
            pending[path] = None
            changed = when

    return bits[:samples], out1_range, out2_range


def real_loop(noise=False, **values):
    """The loop of a model bench run at tt, with OTA1's branches and the assistant."""
    figures = choose.read_figures(ROOT / "tests" / "cases" / "model_figures_tt.log")
    loop = blocks.loop_from_figures(model_bench.printed(figures), noise=noise)
    return loop.with_values(**values)


def tone(loop, samples, amplitude=0.2, centre=1.8, frequency=100e3):
    duration = samples * loop.period
    cycles = max(1, round(frequency * duration))
    return centre + amplitude * np.sin(2 * np.pi * cycles / duration
                                       * (np.arange(samples + 2 * loop.paths) + 0.5) * loop.period)


def assert_same(loop, rail, samples, **options):
    sampled, reference_sampled = [], []
    if "sampled" in options:
        options.pop("sampled")
        options_c = dict(options, sampled=sampled)
        options_python = dict(options, sampled=reference_sampled)
    else:
        options_c = options_python = options
    bits, out1, out2 = kd1s.simulate(loop, rail, samples, **options_c)
    reference, reference_out1, reference_out2 = python_simulate(loop, rail, samples, **options_python)
    assert np.array_equal(bits, reference)
    assert out1 == pytest.approx(reference_out1, rel=1e-9)
    assert out2 == pytest.approx(reference_out2, rel=1e-9)
    assert len(sampled) == len(reference_sampled)
    assert sampled == pytest.approx(reference_sampled, rel=1e-9, abs=1e-12)
    return bits


def test_real_loop_holds_branches_assistant_and_late_decisions():
    loop = real_loop()
    assert loop.branches is not None and loop.assist_ohm > 0 and loop.vref_ohm > 0
    assert np.all(loop.regeneration > 0)


def test_tone_record_matches_the_python_loop():
    loop = real_loop()
    bits = assert_same(loop, tone(loop, SAMPLES), SAMPLES)
    assert 0.3 < bits.mean() < 0.7


def test_tone_record_with_the_noise_estimate_matches_the_python_loop():
    loop = real_loop(noise=True)
    assert loop.noise_rms > 0
    assert_same(loop, tone(loop, SAMPLES), SAMPLES)


def test_forced_replay_matches_the_python_loop():
    loop = real_loop()
    rail = tone(loop, SAMPLES)
    bits, _, _ = kd1s.simulate(loop, rail, SAMPLES)
    flipped = bits.copy()
    flipped[::7] ^= 1
    assert_same(loop, rail, SAMPLES, forced=flipped, sampled=True, ahead=0.1e-9)


def test_free_run_with_reads_and_a_start_state_matches_the_python_loop():
    loop = real_loop()
    start = np.full(kd1s.Equations(loop).size, 1e-3)
    assert_same(loop, 2.1, 1000, start=start, sampled=True)


def test_eight_path_variant_matches_the_python_loop():
    four = real_loop()
    for start in eight_path.STARTS:
        loop = eight_path.eight_path_loop(four, start)
        assert_same(loop, tone(loop, SAMPLES), SAMPLES)
    assert_same(eight_path.alternating(eight_path.eight_path_loop(four, 1.0)), 1.9, SAMPLES)


def test_lost_decisions_match_the_python_loop():
    loop = eight_path.eight_path_loop(real_loop(), 1.0, clock_high=0.5e-9)
    assert_same(loop, 1.9, 2000)


def test_ideal_loop_matches_the_python_loop():
    loop = kd1s.Loop()
    assert_same(loop, tone(loop, SAMPLES), SAMPLES)


def test_a_missing_kernel_fails_the_run(tmp_path, monkeypatch):
    load = kd1s.load_kernel.__wrapped__
    monkeypatch.setattr(kd1s, "load_kernel", lambda: load(str(tmp_path / "substep.so")))
    with pytest.raises(kd1s.ModelError, match="not built"):
        kd1s.simulate(kd1s.Loop(), 1.8, 100)


def test_a_broken_kernel_fails(tmp_path):
    broken = tmp_path / "substep.so"
    broken.write_bytes(b"\x7fELF garbled")
    with pytest.raises(kd1s.ModelError, match="not built"):
        kd1s.load_kernel(str(broken))


@pytest.mark.skipif(shutil.which("cc") is None, reason="no C compiler")
def test_a_kernel_without_the_loop_fails(tmp_path):
    old = tmp_path / "substep.so"
    subprocess.run(["cc", "-O2", "-std=c99", "-fPIC", "-shared", "-o", str(old), str(ROOT / "model" / "substep.c"),
                    "-lm"], check=True)
    with pytest.raises(kd1s.ModelError, match="not built"):
        kd1s.load_kernel(str(old))
