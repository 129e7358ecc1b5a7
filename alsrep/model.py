"""Characterisation of the real-number model at one corner, the model run and its agreement."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
SPLIT_LOW = 0.1
KNEE_FRACTION = 0.9
SWEEP_PERIODS_NS = (5, 4, 3)
GUARD_STEPS = 12
GUARD_TOLERANCE_NS = 0.0015
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
GUARD_STEP = re.compile(r"^guard_step\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SENSE_NAMES = (
    "t_buffer_1_ns", "t_buffer_8_ns", "t_out_low_ns", "t_out_mid_ns", "t_out_high_ns",
    "split_low_v", "split_mid_v", "split_high_v", "flag_first_v", "guard_lag_ns",
)
PARAMETER_NAMES = (
    "vdd_v", "i_cell_ua", "v_sat_v", "c_bl_ff", "c_rbl_ff", "v_trip_v", "t_wl_ns", "dt_wl_ns",
    "t_buffer_1_ns", "t_buffer_8_ns", "split_low_v", "t_out_low_ns", "split_mid_v", "t_out_mid_ns",
    "split_high_v", "t_out_high_ns", "t_guard_ns",
)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class ModelError(RuntimeError):
    pass


def parse_figures(text, names):
    """The last value printed under each name, as floats; every name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{match.group(1)} is {match.group(2)!r}, not a number") from None
    for name in names:
        if name not in found:
            raise ModelError(f"{name} was not printed")
        if not math.isfinite(found[name]):
            raise ModelError(f"{name} is {found[name]}")
    return found


def saturation_knee(volts, currents, fraction=KNEE_FRACTION):
    """Read current at the highest bitline voltage, and the voltage where it falls to fraction of it."""
    pairs = sorted(zip(volts, currents), reverse=True)
    if len(pairs) < 2:
        raise ModelError("the cell current sweep has fewer than two points")
    top = pairs[0][1]
    if top <= 0:
        raise ModelError(f"the cell draws {top} uA from a bitline at the supply")
    level = fraction * top
    for (high_v, high_i), (low_v, low_i) in zip(pairs, pairs[1:]):
        if high_i >= level > low_i:
            return top, low_v + (high_v - low_v) * (level - low_i) / (high_i - low_i)
    raise ModelError(f"the cell current never falls to {fraction:.0%} of {top} uA")


def split_lead_ns(parameters, split):
    """How long the wordline must be high for the model's bitline split to reach split."""
    vdd, v_sat = parameters["vdd_v"], parameters["v_sat_v"]
    c_bl, i_cell = parameters["c_bl_ff"], parameters["i_cell_ua"]
    if not 0 < split < vdd:
        raise ModelError(f"a split of {split} V cannot be reached from a {vdd} V bitline")
    if split <= vdd - v_sat:
        return c_bl * split / i_cell
    knee = c_bl * (vdd - v_sat) / i_cell
    return knee + c_bl * v_sat / i_cell * math.log(v_sat / (vdd - split))


def fill_ff(total, devices, name):
    """Capacitor that makes up a net's load on top of the devices that a deck puts on it."""
    fill = total - devices
    if fill <= 0:
        raise ModelError(f"{name}: the devices' {devices} fF exceed the net's {total} fF")
    return fill


def parse_guard_steps(text):
    steps = []
    for line in text.splitlines():
        match = GUARD_STEP.match(line.strip())
        if match:
            try:
                steps.append((int(float(match.group(1))), float(match.group(2)), float(match.group(3)) > 0.5))
            except ValueError:
                raise ModelError(f"guard step line {line.strip()!r} is garbled") from None
    return steps


def guard_from_steps(steps, count=GUARD_STEPS, tolerance=GUARD_TOLERANCE_NS):
    """Falling-edge offset from SAE at which the flag flips, from the bisection's steps.

    Each step is (number, offset in ns, flagged). The first must flag the read and the
    second must not, and every flagged offset must lie below every clean one.
    """
    if [step[0] for step in steps] != list(range(1, count + 1)):
        raise ModelError(f"the guard bisection printed steps {[step[0] for step in steps]}, not 1 to {count}")
    if any(not math.isfinite(offset) or offset <= 0 for _, offset, _ in steps):
        raise ModelError("a guard step has no falling edge or SAE")
    if not steps[0][2]:
        raise ModelError(f"the guard window starts at {steps[0][1]:.4f} ns with the read already clean")
    if steps[1][2]:
        raise ModelError(f"the guard window ends at {steps[1][1]:.4f} ns with the read still flagged")
    flagged = max(offset for _, offset, flag in steps if flag)
    clean = min(offset for _, offset, flag in steps if not flag)
    if flagged >= clean:
        raise ModelError(f"the flag is not monotonic: flagged at {flagged:.4f} ns, clean at {clean:.4f} ns")
    if clean - flagged > tolerance:
        raise ModelError(f"the guard bisection ended {1e3 * (clean - flagged):.2f} ps wide")
    return 0.5 * (flagged + clean), clean - flagged


def check_sense(sense, vdd):
    for name in SENSE_NAMES:
        if name.endswith("_ns") and sense[name] <= 0:
            raise ModelError(f"sense.sp: {name} is {sense[name]}, a measure failed")
    if not 0 < sense["split_low_v"] < sense["split_mid_v"] < sense["split_high_v"]:
        raise ModelError("sense.sp: the splits at SAE are not in order: "
                         + ", ".join(f"{sense[f'split_{label}_v']:.4f}" for label in ("low", "mid", "high")))
    if sense["flag_first_v"] > 0.5 * vdd:
        raise ModelError("sense.sp: a read whose clock falls long after SAE was flagged")


def error_pct(model, transistor):
    if transistor <= 0:
        raise ModelError(f"transistor access of {transistor} ns")
    return 100.0 * abs(model - transistor) / transistor


def write_parameters(path, parameters):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ModelError("parameters missing: " + " ".join(missing))
    with open(path, "w") as output:
        for name in PARAMETER_NAMES:
            output.write(f"{name} {parameters[name]:.6g}\n")


class Corner:
    """Decks of one corner, run in the signoff run folder."""

    def __init__(self, directory, header, netlist):
        self.directory = Path(directory)
        self.header = header
        self.netlist = netlist
        (self.directory / ".spiceinit").write_text(SPICEINIT)

    def deck(self, name, parameters=None, tokens=None):
        text = (DECKS / f"{name}.sp").read_text()
        parameter_file = self.directory / f"{name}.param"
        parameter_file.write_text("".join(f".param {key}={value}\n" for key, value in (parameters or {}).items()))
        includes = {
            "HEADER": self.header,
            "NETLIST": self.netlist,
            "PARAMETERS": parameter_file,
            "CORE": self.directory / "core.spice",
            "ARRAY_PRESET": ROOT / "benches" / "leak_preset.inc",
            "CORE_PRESET": ROOT / "benches" / "preset.inc",
        }
        for token, path in includes.items():
            text = text.replace(f".include {token}\n", f".include {path}\n")
        for token, value in (tokens or {}).items():
            text = text.replace(f"@{token}@", str(value))
        path = self.directory / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, name, command, **options):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(command, capture_output=True, text=True, **options)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.directory / "cpu.log", "a") as log:
            log.write(f"{name} user {after.ru_utime - before.ru_utime:.1f} s sys {after.ru_stime - before.ru_stime:.1f} s\n")
        return result

    def ngspice(self, name, names, parameters=None, tokens=None):
        path = self.deck(name, parameters, tokens)
        log = self.directory / f"{name}.log"
        result = self.run(name, ["ngspice", "-b", path.name], cwd=self.directory)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {log}")
        try:
            return parse_figures(result.stdout, names)
        except ModelError as error:
            raise ModelError(f"{name}.sp: {error}, see {log}") from None

    def characterise(self):
        vdd = float(os.environ["SIGNOFF_VDD"])
        cell = self.ngspice("cell", ["v_trip_v"])
        volts, currents = read_columns(self.directory / "cell_current.txt")
        i_cell, v_sat = saturation_knee(volts, currents)
        load = self.ngspice("load", ["c_bl_ff", "c_rbl_ff", "c_bl_part_ff", "c_rbl_part_ff"])
        wordline = self.ngspice("wordline", ["t_wl_ns", "dt_wl_ns"], {"code": 6})
        parameters = {
            "vdd_v": vdd, "i_cell_ua": i_cell, "v_sat_v": v_sat, "v_trip_v": cell["v_trip_v"],
            "c_bl_ff": load["c_bl_ff"], "c_rbl_ff": load["c_rbl_ff"],
            "t_wl_ns": wordline["t_wl_ns"], "dt_wl_ns": wordline["dt_wl_ns"],
        }

        # sense path and guard in one run, splits aimed at through the data wordline's lead
        leads = {label: split_lead_ns(parameters, split) for label, split in (("low", SPLIT_LOW), ("mid", 0.5 * vdd))}
        sense_parameters = {
            "c_bl_fill_ff": fill_ff(load["c_bl_ff"], load["c_bl_part_ff"], "c_bl"),
            "c_rbl_fill_ff": fill_ff(load["c_rbl_ff"], load["c_rbl_part_ff"], "c_rbl"),
            "t_replica": f"{wordline['t_wl_ns'] - wordline['dt_wl_ns']:.6g}n",
        }
        tokens = {
            "V_TRIP": parameters["v_trip_v"], "LEAD_MID": f"{leads['mid']:.6g}e-9", "LEAD_LOW": f"{leads['low']:.6g}e-9",
            "GUARD_STEPS": GUARD_STEPS,
        }
        sense = self.ngspice("sense", list(SENSE_NAMES), sense_parameters, tokens)
        check_sense(sense, vdd)
        steps = parse_guard_steps((self.directory / "sense.log").read_text())
        try:
            guard, _ = guard_from_steps(steps)
        except ModelError as error:
            raise ModelError(f"sense.sp: {error}") from None
        for name in SENSE_NAMES[:8]:
            parameters[name] = sense[name]
        parameters["t_guard_ns"] = guard
        return parameters

    def model(self, parameter_path, period_ns=10, strict=True):
        image = self.directory / "model_tb.vvp"
        sources = [ROOT / "model" / "alsrep_model_tb.sv", ROOT / "model" / "alsrep_model.sv", ROOT / "rtl" / "alsrep_cal.sv"]
        compiled = self.run("iverilog", ["iverilog", "-g2012", "-Wall", "-s", "alsrep_model_tb", "-o", str(image)] + [str(s) for s in sources])
        if compiled.returncode != 0:
            raise ModelError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
        command = ["vvp", "-n", str(image), f"+params={parameter_path}", f"+period_ns={period_ns}"]
        result = self.run("model", command, cwd=self.directory)
        log = f"model_{period_ns}ns.log"
        (self.directory / log).write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"the model run failed (exit {result.returncode}), see {log}")
        figures = parse_figures(result.stdout, ["code", "fail", "access_ns", "sae_ns", "split_mv", "errors"])
        if strict and figures["errors"] != 0:
            raise ModelError(f"the model's self-check found {figures['errors']:.0f} errors, see {log}")
        return figures

    def read(self, code):
        core = (ROOT / "spice" / "alsrep_core.spice").read_text()
        kept = [line for line in core.splitlines() if not line.lower().startswith(".include")]
        (self.directory / "core.spice").write_text("\n".join(kept) + "\n")
        return self.ngspice("read", ["access_ns", "sae_ns", "wl_ns", "split_mv"], {"code": code})


def read_columns(path):
    volts, currents = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2:
            volts.append(float(fields[0]))
            currents.append(float(fields[1]))
    return volts, currents


def calibration_sweep(corner, parameter_path):
    """The search at shorter clocks, where the flag starts to reject codes."""
    for period in SWEEP_PERIODS_NS:
        try:
            figures = corner.model(parameter_path, period, strict=False)
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        print(f"code_at_{period}ns = {figures['code']:.0f}")
        print(f"fail_at_{period}ns = {figures['fail']:.0f}")
        print(f"errors_at_{period}ns = {figures['errors']:.0f}")
    return 0


def main(arguments):
    """With "calibration", the model's search alone; otherwise also the core read and the agreement."""
    calibration_only = arguments == ["calibration"]
    if arguments and not calibration_only:
        print(f"model: unknown arguments {arguments}", file=sys.stderr)
        return 2
    directory = os.environ["SIGNOFF_DIR"]
    corner = Corner(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    try:
        parameters = corner.characterise()
        parameter_path = Path(directory) / "model.params"
        write_parameters(parameter_path, parameters)
        model = corner.model(parameter_path)
        if model["fail"] != 0:
            raise ModelError("the model's search failed")
        transistor = None if calibration_only else corner.read(int(model["code"]))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in PARAMETER_NAMES:
        print(f"{name} = {parameters[name]:.5g}")
    print(f"code = {model['code']:.0f}")
    print(f"model_access_ns = {model['access_ns']:.4f}")
    print(f"model_sae_ns = {model['sae_ns']:.4f}")
    print(f"model_split_mv = {model['split_mv']:.1f}")
    if transistor is None:
        return calibration_sweep(corner, parameter_path)
    print(f"transistor_access_ns = {transistor['access_ns']:.4f}")
    print(f"transistor_sae_ns = {transistor['sae_ns']:.4f}")
    print(f"transistor_wl_ns = {transistor['wl_ns']:.4f}")
    print(f"transistor_split_mv = {transistor['split_mv']:.1f}")
    print(f"access_error_pct = {error_pct(model['access_ns'], transistor['access_ns']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
