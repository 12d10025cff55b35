#!/usr/bin/env python3
import argparse
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dfe_codes.sv"

# Zero words fed between reset release and the codes, and the 300 MHz word that
# opens the first recorded 150 MHz word, counted from reset release. A zero code
# always decides zero, so the first code follows a zero as it would after reset.
LEAD = 8
FIRST_RECORDED = -2


class HarnessError(Exception):
    pass


def read_codes(path):
    """Codes in time order from a file of four decimal codes a line, oldest first."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise HarnessError(f"cannot read {path}: {error.strerror}") from None
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or not all(field.isdigit() and int(field) < 8 for field in fields):
            raise HarnessError(f"{path}:{number}: expected four codes from 0 to 7, got '{line.strip()}'")
        codes += [int(field) for field in fields]
    if not codes:
        raise HarnessError(f"{path} holds no codes")
    return codes


def pack(codes):
    """300 MHz words of four codes, code 0 in bits 2:0."""
    return [sum(code << 3 * k for k, code in enumerate(codes[i:i + 4])) for i in range(0, len(codes), 4)]


def simulate(codes, tap_bits, folder):
    """Decisions for the codes, one for each, from rx_dig in Icarus."""
    tool = shutil.which("iverilog"), shutil.which("vvp")
    if None in tool:
        raise HarnessError("iverilog and vvp must be on PATH")
    if len(codes) % 4:
        raise HarnessError("the codes must fill whole 300 MHz words")
    folder = pathlib.Path(folder)
    words = pack(codes)
    (folder / "codes.hex").write_text("".join(f"{word:03x}\n" for word in words))
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    build = subprocess.run([tool[0], "-g2012", "-o", str(folder / "dfe.vvp"), "-s", "dfe_codes",
                            *map(str, sources), str(BENCH)], capture_output=True, text=True)
    if build.returncode:
        raise HarnessError("iverilog failed:\n" + build.stderr + build.stdout)
    arguments = [f"+codes={folder / 'codes.hex'}", f"+count={len(words)}", f"+lead={LEAD}",
                 f"+out={folder / 'out.txt'}", f"+tap={tap_bits}"]
    run = subprocess.run([tool[1], "-n", str(folder / "dfe.vvp"), *arguments], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    if run.returncode or "unknown_outputs = 0" not in log:
        raise HarnessError("simulation failed:\n" + log)

    # ALIGNMENT
    # Recorded word j holds 300 MHz words 2j + FIRST_RECORDED and the one after
    # it, counted from reset release. The passed-through codes must match.
    stream = [0] * 4 * LEAD + list(codes)
    decisions = [None] * len(stream)
    for j, line in enumerate((folder / "out.txt").read_text().splitlines()):
        try:
            word, bits = (int(field, 16) for field in line.split())
        except ValueError:
            raise HarnessError(f"recorded word {j} is unreadable: '{line}'") from None
        start = 4 * (2 * j + FIRST_RECORDED)
        for k in range(8):
            index = start + k
            code = word >> 3 * k & 7
            expected = stream[index] if 0 <= index < len(stream) else 0
            if code != expected:
                raise HarnessError(f"recorded word {j} code {k} is {code}, the input had {expected}: alignment lost")
            if 0 <= index < len(stream):
                decisions[index] = bits >> k & 1
    decisions = decisions[4 * LEAD:]
    if None in decisions:
        raise HarnessError(f"only {decisions.index(None)} of {len(codes)} decisions came out")
    return decisions


def decide(codes, tap):
    """Decisions from rx_dig for a list of codes (a multiple of four), in a scratch folder.

    tap is in LSB, or a string of three bits (x and z too) for the tap port.
    """
    bits = tap if isinstance(tap, str) else format(tap & 7, "03b")
    with tempfile.TemporaryDirectory(prefix="dfe_run_") as folder:
        return simulate(codes, bits, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run 300 MHz code words through the DFE RTL in Icarus.")
    parser.add_argument("--codes", required=True, help="four decimal codes a line, oldest first")
    parser.add_argument("--tap", required=True, type=int, choices=range(-3, 4), help="DFE tap in LSB, -3 to 3")
    parser.add_argument("--out", required=True, help="one decision a line, oldest first")
    args = parser.parse_args(argv)
    try:
        decisions = decide(read_codes(args.codes), args.tap)
    except HarnessError as error:
        print(f"dfe_run: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text("".join(f"{bit}\n" for bit in decisions))
    print(f"decisions = {len(decisions)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
