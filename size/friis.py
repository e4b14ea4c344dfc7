#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# friis.py  noise and gain split between the stages
# -----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

BUDGET = Path(__file__).resolve().parent / "budget.txt"


def decibel(ratio):
    return 10 * math.log10(ratio)


def linear(value_db):
    return 10 ** (value_db / 10)


def cascade(blocks):
    """Friis over (name, available gain, noise factor) in order; linear ratios.

    Returns the total noise factor, the total gain and, per block, its added noise
    factor (F - 1) / (gain ahead of it)."""
    if not blocks:
        raise ValueError("no blocks to cascade")
    total = 1.0
    gain = 1.0
    added = []
    for name, block_gain, factor in blocks:
        if block_gain <= 0 or not math.isfinite(block_gain):
            raise ValueError(f"{name}: gain must be positive and finite, got {block_gain}")
        if factor < 1 or not math.isfinite(factor):
            raise ValueError(f"{name}: noise factor must be at least 1, got {factor}")
        share = (factor - 1) / gain
        added.append((name, share))
        total += share
        gain *= block_gain
    return total, gain, added


def read_budget(path):
    """Blocks from a file: name, gain dB, NF dB on each line; # starts a comment."""
    blocks = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.rsplit(None, 2)
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected name, gain dB, NF dB: {line!r}")
        try:
            gain_db, nf_db = float(fields[1]), float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: gain or NF is not a number: {line!r}") from None
        blocks.append((fields[0], linear(gain_db), linear(nf_db)))
    if not blocks:
        raise ValueError(f"{path}: no blocks")
    return blocks


def report(blocks, target_db=None):
    total, gain, added = cascade(blocks)
    lines = [f"{'block':<16}{'gain dB':>9}{'NF dB':>8}{'added F':>9}{'NF so far':>11}{'step dB':>9}"]
    running = 1.0
    for (name, block_gain, factor), (_, share) in zip(blocks, added):
        before = running
        running += share
        lines.append(f"{name:<16}{decibel(block_gain):>9.2f}{decibel(factor):>8.2f}{share:>9.4f}"
                     f"{decibel(running):>11.3f}{decibel(running) - decibel(before):>9.3f}")
    lines.append(f"{'total':<16}{decibel(gain):>9.2f}{decibel(total):>8.3f}")

    # largest noise factor of the last block that still meets the target
    if target_db is not None:
        ahead = 1.0
        for _, block_gain, _ in blocks[:-1]:
            ahead *= block_gain
        room = linear(target_db) - (total - added[-1][1])
        if room <= 0:
            lines.append(f"target {target_db:g} dB is missed before the last block")
        else:
            lines.append(f"target {target_db:g} dB allows the last block an NF of "
                         f"{decibel(1 + room * ahead):.2f} dB")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Friis noise and gain split")
    parser.add_argument("--budget", default=str(BUDGET), help="file of blocks: name, gain dB, NF dB")
    parser.add_argument("--stage", nargs=3, action="append", metavar=("NAME", "GAIN_DB", "NF_DB"),
                        help="a block, in order; replaces the budget file")
    parser.add_argument("--target", type=float, default=None, help="total NF target, dB")
    args = parser.parse_args(argv)

    if args.stage:
        blocks = [(name, linear(float(gain)), linear(float(nf))) for name, gain, nf in args.stage]
    else:
        blocks = read_budget(args.budget)
    print(report(blocks, args.target))


if __name__ == "__main__":
    main()
