#!/usr/bin/env python3
"""Run benches/blocks/share_sigma.sp over fixed seeds and print the sigma of each VIN contributor."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/blocks/share_sigma.sp"
CONTRIBUTORS = ["d_pass_mv", "d_amp_mv", "d_fold_mv", "d_shunt_mv", "d_r3_mv"]
LIBRARY = {"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"}


def run(folder, process, temp, seed):
    """One seed of the deck in its own folder, and the figures it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "corner.spice").write_text(f".lib {pdk} {LIBRARY[process]}\n.option seed={seed}\n.temp {temp}\n")
    text = DECK.read_text()
    text = re.sub(r"(?m)^(\.include\s+)(\.\./\S+)", lambda m: m[1] + str((DECK.parent / m[2]).resolve()), text)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    try:
        return figures((folder / "run.log").read_text(errors="replace"))
    except RuntimeError as error:
        raise RuntimeError(f"seed {seed}: {error}, see {folder / 'run.log'}")


def figures(log):
    """Each contributor's VIN offset and the total, as printed by the deck."""
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    values = {}
    for name in CONTRIBUTORS + ["d_total_mv"]:
        try:
            values[name] = float(printed[name])
        except (KeyError, ValueError):
            raise RuntimeError(f"no value for {name}")
    return values


def summary(results):
    """Sigma of each contributor over the seeds, and the share sigma of two modules in percent."""
    sigmas = {name: statistics.stdev(values[name] for values in results) for name in CONTRIBUTORS + ["d_total_mv"]}
    # two modules on one line: each takes 10 mA plus (d2 - d1) / 200 ohm
    share = sigmas["d_total_mv"] * 2 ** 0.5 / 2000 * 100
    return sigmas, share


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", choices=sorted(LIBRARY), default="tt")
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/share_sigma")
    args = parser.parse_args()
    if args.seeds < 3:
        parser.error("sigma needs at least 3 seeds")

    seeds = range(1, args.seeds + 1)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, args.out / f"{args.process}_{args.temp:g}_{seed}", args.process, args.temp, seed) for seed in seeds]
        try:
            results = [job.result() for job in jobs]
        except RuntimeError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

    for seed, values in zip(seeds, results):
        print(f"seed {seed}: " + " ".join(f"{name}={values[name]:.2f}" for name in CONTRIBUTORS + ["d_total_mv"]))
    sigmas, share = summary(results)
    for name, sigma in sigmas.items():
        print(f"sigma_{name} = {sigma:.3f}")
    print(f"share_sigma_pct = {share:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
