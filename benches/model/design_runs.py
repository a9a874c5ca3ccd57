import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import model as bench  # noqa: E402
import spice  # noqa: E402

VLNGGEN = "/usr/local/share/ngspice/scripts/vlnggen"
CARRY = re.compile(r"(assign\s+code\s*=\s*\{1'b0,\s*level\[ACC_BITS-1:FRAC_BITS\]\})\s*\+[^;]*;")
VARIANTS = {
    "modulated": [],
    "modulator_at_clk_ref": ["--modulator-clock", "clk_ref"],
    "truncated": [],
    "offset_plus_2ps": ["--detector-offset-ps", "2"],
    "offset_minus_2ps": ["--detector-offset-ps", "-2"],
}


def rtl_sources():
    """The model wrapper and the logic's sources, in the Makefile's order."""
    text = (spice.ROOT / "Makefile").read_text().replace("\\\n", " ")
    sources = re.search(r"(?m)^RTL_SRC\s*:=\s*(.*)$", text)
    if not sources:
        raise spice.RunError("no RTL_SRC in the Makefile")
    return ["rtl/beaclk_model_cosim.v"] + sources[1].split()


def truncated_logic(folder):
    """The logic with the modulator's carry removed, so the fine code is the integrator's
    integer part. Built into `folder` and never into the project's own build."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    paths = []
    for source in rtl_sources():
        text = (spice.ROOT / source).read_text()
        if source.endswith("ftl_modulator.sv"):
            text, count = CARRY.subn(r"\1;", text)
            if count != 1:
                raise spice.RunError("the modulator's code assignment has changed; no truncated variant made")
        path = folder / Path(source).name
        path.write_text(text)
        paths.append(str(path))
    log = subprocess.run(["ngspice", "-b", VLNGGEN, "--", "-j", "2", "--top-module", "beaclk_model_cosim", *paths],
                         cwd=folder, capture_output=True, text=True)
    library = folder / "beaclk_model_cosim.so"
    if not library.is_file():
        raise spice.RunError(f"the truncated logic did not build: {log.stdout[-2000:]}{log.stderr[-2000:]}")
    return library


def main(argv):
    parser = argparse.ArgumentParser(description="model runs that record the modulator and detector choices")
    parser.add_argument("fit", type=Path, help="fit.json of a model bench run at the corner")
    parser.add_argument("--only", choices=sorted(VARIANTS), action="append")
    parser.add_argument("--cosim", type=Path, default=bench.COSIM, help="logic library of the other variants")
    parser.add_argument("--ndiv", type=int, nargs="+", default=[16], choices=bench.N_VALUES)
    options = parser.parse_args(argv)
    json.loads(options.fit.read_text())
    setting = spice.corner()
    root = setting["dir"]
    for name in options.only or VARIANTS:
        flags = ["--fit", str(options.fit), "--no-ramp", "--no-jitter", "--starts", "1",
                 "--ndiv", *map(str, options.ndiv)] + VARIANTS[name]
        logic = truncated_logic(root / "truncated_logic") if name == "truncated" else options.cosim
        flags += ["--cosim", str(logic)]
        folder = root / name
        folder.mkdir(parents=True, exist_ok=True)
        print(f"# {name}", flush=True)
        bench.run(dict(setting, dir=folder), bench.arguments(flags))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.RunError, ValueError, RuntimeError) as error:
        print(f"design runs failed: {error}", file=sys.stderr)
        sys.exit(1)
