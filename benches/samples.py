"""Spread and worst sample of one figure over the mismatch samples of a `signoff sim` run."""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FOLDER = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)")
SEED = re.compile(rf"^\.option seed=(\d+)\s*$", re.MULTILINE)
WORST = {
    "least": lambda value: -value,
    "greatest": lambda value: value,
    "magnitude": abs,
}


class SampleError(Exception):
    pass


def figure_of(folder, name):
    """The figure as the deck or its post script printed it, from run.log and post.log."""
    line = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = []
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            found += line.findall(path.read_text(errors="replace"))
    if not found:
        raise SampleError(f"{folder.name}: no line '{name} = number' in run.log or post.log")
    values = set(found)
    if len(values) > 1:
        raise SampleError(f"{folder.name}: {name} is printed with different values ({', '.join(sorted(values))})")
    text = found[0]
    if not re.fullmatch(NUMBER, text):
        raise SampleError(f"{folder.name}: {name} = {text} is not a number")
    return float(text)


def seed_of(folder):
    try:
        deck = (folder / "run.sp").read_text(errors="replace")
    except OSError:
        raise SampleError(f"{folder.name}: no run.sp, so its seed is unknown") from None
    seeds = SEED.findall(deck)
    if len(seeds) != 1:
        raise SampleError(f"{folder.name}: run.sp holds {len(seeds)} '.option seed=' lines, not one")
    return int(seeds[0])


def collect(bench_folder, name):
    if not bench_folder.is_dir():
        raise SampleError(f"{bench_folder} is not a folder of runs")
    samples = []
    for folder in sorted(bench_folder.iterdir()):
        match = FOLDER.fullmatch(folder.name)
        if folder.is_dir() and match:
            samples.append((int(match["sample"]), seed_of(folder), figure_of(folder, name)))
    if len(samples) < 2:
        raise SampleError(f"{bench_folder} holds {len(samples)} sample runs, and a spread needs at least 2")
    return sorted(samples)


def summary(samples, worst):
    values = [value for _, _, value in samples]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    sample, seed, value = max(samples, key=lambda entry: WORST[worst](entry[2]))
    return {"samples": len(values), "mean": mean, "sigma": sigma, "worst": value, "worst_sample": sample, "worst_seed": seed}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff sim run, such as build/signoff/mc500/spec")
    parser.add_argument("bench", help="bench whose sample runs are read")
    parser.add_argument("figure", help="figure name as the bench prints it")
    parser.add_argument("--worst", choices=sorted(WORST), required=True, help="which sample is the worst")
    arguments = parser.parse_args(argv)
    try:
        figures = summary(collect(Path(arguments.spec) / arguments.bench, arguments.figure), arguments.worst)
    except SampleError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.bench}.{arguments.figure} over {figures['samples']} samples")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
