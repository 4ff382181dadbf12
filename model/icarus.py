"""Compile and run a testbench of the real-number model in Icarus."""

import os
import subprocess
from pathlib import Path

from measure.waveform import MeasureError, read_record

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("rtl/dawva.sv", "rtl/dawva_ctrl.sv")
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


def required(name):
    """An environment variable that the run needs."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def simulate(work, bench, overrides):
    """Compile one testbench of model/ with its parameters, run it and read its record."""

    # Find the sources and the kit's cell models
    kit = Path(required("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [ROOT / "model" / f"{bench}.sv"] + [ROOT / name for name in MODEL_SOURCES]
    sources += [kit / name for name in KIT_MODELS]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"missing {source}")

    # Compile
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    program = work / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(program)]
    command += [f"-P{bench}.{key}={value:.9g}" for key, value in overrides.items()]
    command += [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    (work / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed for {bench}; see {work / 'compile.log'}")

    # Run and read the record
    record_path = work / "record.txt"
    record_path.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+record={record_path}"],
                          capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"vvp failed for {bench}; see {work / 'run.log'}")
    return read_record(record_path)
