# ----------------------------------------------------------------------------
# model.py  Files and runs of the SystemVerilog pair model
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

SAMPLES_PER_HALF = 128
SAMPLE_PERIOD_S  = 50e-9
FIRST_SAMPLE_S   = 25e-9
BITS             = 128


class ModelError(RuntimeError):
    """A model run that failed or wrote less than it must."""


def write_weights(path, points, stream_point):
    """The weights file: one record a point, the enrollment point first."""
    lines = [
        f"samples_per_half {SAMPLES_PER_HALF}",
        f"sample_period_s {SAMPLE_PERIOD_S:.9e}",
        f"first_sample_s {FIRST_SAMPLE_S:.9e}",
        f"points {len(points)}",
        f"stream_point {stream_point}",
    ]
    for index, point in enumerate(points):
        lines += [
            f"point {index} {point['vdd']} {point['temp']}",
            f"f0_hz {point['f0_hz']:.9e}",
            f"sensitivity {point['sensitivity']:.9e}",
            f"gm_id {point['gm_id']:.9e}",
            f"ring_offset_scale {point['ring_offset_scale']:.9e}",
            f"ring_a_offset {point['ring_a_offset']:.9e}",
            f"array_b_offset {point['array_b_offset']:.9e}",
            "boundary_a " + " ".join(f"{value:.9e}" for value in point["boundary_a"]),
            "boundary_b " + " ".join(f"{value:.9e}" for value in point["boundary_b"]),
            f"jitter_ring {point['jitter_ring']:.9e}",
        ]
    Path(path).write_text("\n".join(lines) + "\n")


def _vvp(arguments, folder, log_name):
    """vvp in folder; its output, exit status and own CPU seconds."""
    with open(Path(folder) / log_name, "w") as log:
        process = subprocess.Popen(["vvp", "-n"] + arguments, cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = (Path(folder) / log_name).read_text(errors="replace")
    return text, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run(root, folder, weights, dies, seed, stream_die=0, stream_bits=1 << 20, dec=0):
    """Run the model over every point and die, and the stream; return its log and CPU."""
    image = Path(root) / "build/model/noriq_model_run.vvp"
    if not image.is_file():
        raise ModelError(f"{image} is missing; run make model")
    arguments = [str(image), f"+weights={weights}", f"+dies={dies}", "+keys=keys.txt",
                 "+stream=stream.bin", f"+seed={seed}", f"+stream_die={stream_die}",
                 f"+stream_bits={stream_bits}", f"+dec={dec}"]
    for name in ("keys.txt", "stream.bin"):
        (Path(folder) / name).unlink(missing_ok=True)
    log, status, cpu = _vvp(arguments, folder, "model_run.log")
    if status != 0 or re.search(r"^(FATAL|ERROR)|\$fatal", log, re.MULTILINE):
        raise ModelError(f"the model run failed, see {Path(folder) / 'model_run.log'}")
    return log, cpu


def figure(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{name} is missing from the model's log")
    return float(found[0])


def read_keys(path, points, dies):
    """Keys (points, dies, bits) and half counts (points, dies, bits, 2)."""
    keys = np.full((points, dies, BITS), -1, dtype=np.int16)
    halves = np.zeros((points, dies, BITS, 2), dtype=np.int64)
    seen = np.zeros((points, dies, BITS), dtype=bool)
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "key" and len(fields) == 4:
            point, die, value = int(fields[1]), int(fields[2]), int(fields[3], 16)
            keys[point, die] = [(value >> bit) & 1 for bit in range(BITS)]
        elif fields[0] == "half" and len(fields) == 6:
            point, die, bit = (int(value) for value in fields[1:4])
            halves[point, die, bit] = int(fields[4]), int(fields[5])
            seen[point, die, bit] = True
        else:
            raise ModelError(f"{path}: unreadable line {line!r}")
    if (keys < 0).any() or not seen.all():
        raise ModelError(f"{path}: keys or half counts are missing")
    return keys.astype(np.uint8), halves


def run_sequenced(root, folder, weights, dies, samples):
    """The sequencer around the per-sample model, jitter off; count after each decision."""
    image = Path(root) / "build/model/noriq_model_seq.vvp"
    if not image.is_file():
        raise ModelError(f"{image} is missing; run make model")
    arguments = [str(image), f"+model_weights={weights}", f"+model_dies={dies}",
                 "+model_jitter=0", f"+samples={samples}"]
    log, status, cpu = _vvp(arguments, folder, "model_seq.log")
    if status != 0 or re.search(r"^(FATAL|ERROR)", log, re.MULTILINE):
        raise ModelError(f"the sequenced model failed, see {Path(folder) / 'model_seq.log'}")
    counts = {int(n): int(c) for n, c in re.findall(r"^sample (\d+) count (-?\d+)$", log, re.MULTILINE)}
    if samples not in counts:
        raise ModelError(f"the sequenced model gave no count at sample {samples}")
    return counts, cpu
