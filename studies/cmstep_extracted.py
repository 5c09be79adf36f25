"""Common-mode step with extracted cells."""

# Run the cmstep deck at tt, ff_cold and ff_hot on the schematic and on the netlist that
# make extracted-c assembles, each run in a folder of its own on one thread, then measure
# each folder with pennant measure cmstep --folder. Usage: python studies/cmstep_extracted.py JOBS

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pennant.extracted import run_deck
from pennant.kit import load_corners, spec_kit, spice_init
from pennant.operating import Launcher, find_ngspice
from pennant.spread import read_deck

LIMITS = "signoff/pga.limits.toml"
CORNERS = ("tt", "ff_cold", "ff_hot")
NETLISTS = {"schematic": Path("netlist/pga.spice"), "extracted": Path("build/extracted_c/ac/pga_extracted.spice")}
OUT = Path("build/study_cmstep")


def main(jobs):
    # Check the netlists
    for view, path in NETLISTS.items():
        if not path.is_file():
            raise SystemExit(f"cmstep study: {path} of the {view} view is missing; run make extracted-c first")

    # Write one deck a view and corner
    corners = {corner.name: corner for corner in load_corners(LIMITS)}
    kit = spec_kit(LIMITS)
    body = read_deck(Path("benches/cmstep.sp"))
    launcher = Launcher(find_ngspice(), spice_init(kit) + "set num_threads=1\n", hang_seconds=4 * 3600)
    runs = [(OUT / view / name, run_deck(view, corners[name], kit, path.resolve(), body))
            for view, path in NETLISTS.items() for name in CORNERS]

    # Run them
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for folder, _ in zip([run[0] for run in runs], pool.map(lambda run: launcher.run(run[0], "cmstep", run[1]), runs)):
            print(f"cmstep study: ran {folder}", flush=True)


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 1)
