# Block runs for the model
"""Compose block decks with the corner's header and netlist, run them, and turn their prints into parameters."""
import math
import os
import re
import resource
import subprocess

from measure import codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL_INCLUDE = re.compile(r"^\.include\s+\S*cells/\S+\.sp\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class BlockError(codes.RecordError):
    """A block run that can't give its parameters."""


def expand(path):
    """Return the lines of a deck with its includes inlined, less the cells that the netlist brings."""
    lines = []
    folder = os.path.dirname(path)
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if CELL_INCLUDE.match(line):
                continue
            match = INCLUDE.match(line)
            if match and not match.group(1).startswith("/"):
                lines.extend(expand(os.path.normpath(os.path.join(folder, match.group(1)))))
                continue
            lines.append(line.replace("$ROOT", ROOT))
    return lines


def compose(deck):
    """Return one runnable deck: title, the corner's header and netlist, then the deck without its title."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set, so the corner is unknown") from error
    body = expand(deck)
    body = [line for line in body[1:] if line.strip().lower() != ".end"]
    title = f"* {os.path.basename(deck)} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body + [".end", ""])


def write(deck, workdir):
    """Write one deck into its own folder of workdir and return the folder."""
    name = os.path.splitext(os.path.basename(deck))[0]
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(compose(os.path.join(ROOT, deck)))
    return folder


def start(deck, folder):
    """Start ngspice on the deck written in folder, on one thread."""
    print(f"blocks: running {deck} in {folder}", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(deck, folder, process):
    """Wait for one run, keep its log, and fail on an exit code or an error line."""
    log, _ = process.communicate()
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if process.returncode != 0 or errors:
        raise BlockError(f"{deck} failed (exit {process.returncode}): {errors[:3]}")
    return log


def run_all(decks, workdir):
    """Run the decks one after another, one ngspice each, and return their logs by the same keys.

    The sign-off run already fills every core with its own runs, so the decks of one bench take their turns.
    """
    # Write every deck first, so that a deck that can't be composed stops the bench before any run starts
    folders = {key: write(deck, workdir) for key, deck in decks.items()}
    logs = {}
    for key, deck in decks.items():
        logs[key] = finish(deck, folders[key], start(deck, folders[key]))
    return logs


def report_cpu(bench):
    """Print the CPU time that the bench's simulations took, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{bench}: CPU time of its simulations {usage.ru_utime + usage.ru_stime:.1f} s", flush=True)


def lines_with(log, pattern, count, deck):
    """Return the match groups of every line that matches, and fail unless there are exactly count."""
    found = [match.groups() for match in re.finditer(pattern, log, re.MULTILINE)]
    if len(found) != count:
        raise BlockError(f"{deck}: {len(found)} lines match {pattern!r}, {count} expected")
    return [[float(value) for value in groups] for groups in found]


def fit_line(xs, ys):
    """Return slope and intercept of the least-squares line."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BlockError("no spread in the levels of a fit")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def sha_parameters(record):
    """S/H gain and offset from the held samples of the sha_hold record, inputs and residues together.

    Each 3 us period samples VIN when S1 opens at 0.625 us and holds it to F3 at 1.375 us, then samples RES at
    1.625 us and holds it to 2.375 us.
    """
    data = codes.read_wrdata(record, ["vin", "res", "out"])
    inputs, held = [], []
    for period in range(3):
        start = period * 3e-6
        for source, sample, hold in (("vin", 0.625e-6, 1.375e-6), ("res", 1.625e-6, 2.375e-6)):
            inputs.append(codes.value_at(data["time"], data[source], start + sample))
            held.append(codes.value_at(data["time"], data["out"], start + hold))
    for value, out in zip(inputs, held):
        print(f"blocks: S/H sample {value:.6f} V held as {out:.6f} V")
    gain, intercept = fit_line([value - 1.5 for value in inputs], held)
    return {"sha_gain": gain, "sha_offset": intercept - 1.5}


def comp_parameters(log):
    (offset,), = lines_with(log, rf"^offset_mv = {NUMBER}", 1, "comp_offset")
    return {"comp_offset": offset / 1e3}


def reference_parameters(log):
    pattern = rf"^refbuf_offset: VXL {NUMBER} V at tap {NUMBER} V, VXH {NUMBER} V at tap {NUMBER} V, VCM {NUMBER} V"
    (vxl, _, vxh, _, vcm), = lines_with(log, pattern, 1, "refbuf_offset")
    return {"vxl": vxl, "vxh": vxh, "vcm": vcm}


def settling(first, second, held):
    """Return tau in ns and the settled value of a single-pole tail that moves first from 100 ns to 200 ns and
    second from 200 ns to 250 ns of amplify."""
    if first == 0 or second == 0 or (first > 0) != (second > 0) or abs(first) <= abs(second):
        return None
    ratio = first / second
    x = (1 + math.sqrt(1 + 4 * ratio)) / (2 * ratio)
    if not 0 < x < 1:
        return None
    return -50.0 / math.log(x), held + second * x / (1 - x)


def unsettled(step, time_ns, tau, slew):
    """Error left of an output step after time_ns, slewing at slew V/ns and then settling with tau ns."""
    if tau <= 0:
        return 0.0
    slewing = (abs(step) - slew * tau) / slew
    if slewing <= 0:
        return step * math.exp(-time_ns / tau)
    if slewing >= time_ns:
        return step - math.copysign(slew * time_ns, step)
    return math.copysign(slew * tau * math.exp(-(time_ns - slewing) / tau), step)


def fit_kick(kicks, moves, tau, slew, recovery_ns=125.0):
    """Return the static hold step and the share of each S/H kick on RES that leave the measured moves."""
    best = None
    for index in range(10001):
        share = index / 10000
        left = [unsettled(share * kick, recovery_ns, tau, slew) for kick in kicks]
        static = sum(move - error for move, error in zip(moves, left)) / len(moves)
        spread = sum((move - static - error) ** 2 for move, error in zip(moves, left))
        if best is None or spread < best[0]:
            best = (spread, static, share)
    return best[1], best[2]


def amp_parameters(log):
    """G2A gain, offset, settling, held-residue step and S/H kick share from the model lines of amp_gain."""
    pattern = rf"^model bit {NUMBER}: sample {NUMBER} residue {NUMBER} moves {NUMBER} {NUMBER} {NUMBER} uV"
    rows = lines_with(log, pattern, 6, "amp_gain")
    (rise, fall), = lines_with(log, rf"^model slew: {NUMBER} {NUMBER} V/s", 1, "amp_gain")
    references = [1.0, 1.0, 1.0, 2.0, 2.0, 2.0]
    taus, finals, inputs = [], [], []
    for (_, sample, held, first, second, _), reference in zip(rows, references):
        tail = settling(first * 1e-6, second * 1e-6, held) if abs(sample - reference) > 0.2 else None
        if tail:
            taus.append(tail[0])
            finals.append(tail[1])
        else:
            finals.append(held)
        inputs.append(sample - reference)
    if len(taus) >= 2:
        tau, slew = sorted(taus)[len(taus) // 2], min(abs(rise), abs(fall)) * 1e-9
    else:
        # Without a tail the settled value is unknown, so the residue at 250 ns stands for gain and settling
        print(f"blocks: amp_gain shows a single-pole tail in {len(taus)} steps, so the model takes the gain at "
              "250 ns with no settling of its own")
        tau, slew = 0.0, 1.0
        finals = [row[2] for row in rows]
    slope, intercept = fit_line(inputs, finals)

    # The S/H bottom plate, at the bit's sample, kicks RES at the next R0
    kicks = [row[1] - row[2] for row in rows]
    moves = [row[5] * 1e-6 for row in rows]
    static, share = fit_kick(kicks, moves, tau, slew)
    return {
        "amp_gain": -slope,
        "amp_offset": intercept - 1.5,
        "amp_tau": tau,
        "amp_slew": slew,
        "hold_step": static,
        "kick_share": share,
    }


def noise_parameters(log):
    """Noise estimates from the .noise deck, referred to where the model adds them."""
    values = {}
    for name in ("sha_sample", "amp_reset", "comp_output", "comp_gain"):
        (value,), = lines_with(log, rf"^model noise {name} {NUMBER}", 1, "noise")
        if not value > 0:
            raise BlockError(f"noise: {name} is {value}, not a positive figure")
        values[name] = value
    # The charge fixed at X reaches RES with the noise gain 1 + 2C/C = 3. Amplify leaves X without a DC path for
    # .noise, so the held residue takes the same estimate.
    return {
        "sha_noise": values["sha_sample"],
        "amp_reset_noise": 3 * values["amp_reset"],
        "amp_noise": 3 * values["amp_reset"],
        "comp_noise": values["comp_output"] / values["comp_gain"],
    }


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")
