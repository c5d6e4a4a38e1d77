import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import measure  # noqa: E402

SPICE_ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                          r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


SEQUENCER = "build/rtl/sequencer.vvp"


class BenchError(Exception):
    pass


# SIMULATIONS

def spice_init(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, body):
    """Runs one deck in folder and returns its log; any ngspice error fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"prasettle model: {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    found = SPICE_ERRORS.search(log)
    if result.returncode != 0 or found:
        raise BenchError(f"{name}: ngspice failed ({found.group(0).strip() if found else f'exit {result.returncode}'}), see {name}.log")
    return log


LOOP_DECK = """.param level={level} closed=0 vinj_ac=1 iinj_ac=0 input_ac=0
.include {root}/benches/loop.inc
iinput bl 0 dc 0 ac {{input_ac}}
.save v(out) v(out_ota) v(sum) i(vinj)
.control
foreach mode 0 1
  alterparam closed=$mode
  alterparam vinj_ac=1
  alterparam iinj_ac=0
  alterparam input_ac=0
  reset
  ac dec 40 1k 10g
  let tv = -v(out_ota) / v(out)
  let feedback = v(sum) / v(out)
  set injected = $curplot
  alterparam vinj_ac=0
  alterparam iinj_ac=1
  reset
  ac dec 40 1k 10g
  let into_load = -i(vinj)
  let ti = (1 - into_load) / into_load
  let tv = {{$injected}}.tv
  let feedback = {{$injected}}.feedback
  wrdata loop_$mode tv ti feedback
  if $mode = 0
    * Charge transfer: a current taken from the bitline with the loop closed
    alterparam iinj_ac=0
    alterparam input_ac=1
    reset
    ac dec 40 1k 10g
    wrdata transfer v(out)
  end
end
quit
.endc"""

# A charge well beyond full scale, taken in 0.2 ns and given back 60 ns later, drives the output into its
# slew limits both ways. The integrate configuration of the loop deck is used with the loop closed.
SLEW_DECK = """.param level={level} closed=0 vinj_ac=0 iinj_ac=0
.include {root}/benches/loop.inc
ipulse bl 0 pwl(0 0 20n 0 20.1n {current} 20.3n {current} 20.4n 0 80n 0 80.1n {back} 80.3n {back} 80.4n 0)
.save v(out)
.control
tran 5p 140n
wrdata slew.txt v(out)
quit
.endc"""

SLEW_CHARGE = 80e-15


def copy_sequencer(folder):
    """The compiled sequencer in the run folder, where the column rig names it."""
    sequencer = ROOT / SEQUENCER
    if not sequencer.is_file():
        raise BenchError(f"{SEQUENCER} is missing; make rtl builds it")
    shutil.copyfile(sequencer, folder / sequencer.name)


def settle_deck(folder):
    """The settling bench with the column rig beside it, saving the charge meter and the phases as well."""
    deck = (ROOT / "benches/settle.sp").read_text().split("\n", 1)[1]
    # ngspice lowers the case of the path that d_cosim is given, so the rig names the sequencer's copy in the
    # run folder and never the checkout's path.
    rig, named = re.subn(rf'sim_args=\["\$ROOT/{re.escape(SEQUENCER)}"\]', f'sim_args=["./{Path(SEQUENCER).name}"]',
                         (ROOT / "benches/column.inc").read_text())
    if named != 1 or "$ROOT" in rig:
        raise BenchError(f"benches/column.inc no longer names $ROOT/{SEQUENCER} once for d_cosim")
    (folder / "column.inc").write_text(rig)
    deck = deck.replace(".include ../cells/colamp.spice", f".include {ROOT}/cells/colamp.spice")
    # The deck's own supplies serve a run by hand; the corner's come from signoff's header, and in ngspice
    # the last .param of a name wins.
    deck, removed = re.subn(r"(?m)^\.param vdd=\S+ vddd=\S+\n", "", deck)
    if removed != 1:
        raise BenchError("benches/settle.sp no longer sets its supplies on one .param line")
    deck = deck.replace("wrdata settle.txt v(out)", "wrdata settle.txt v(out)\nwrdata stimulus.txt v(qmeter) v(rst_ph) v(hold_ph)")
    deck = deck.replace(".save v(out)", ".save v(qmeter) v(rst_ph) v(hold_ph) v(out)")
    if "stimulus.txt" not in deck or "v(qmeter) v(rst_ph)" not in deck or ".end" not in deck:
        raise BenchError("benches/settle.sp no longer has the lines that the model bench extends")
    return deck.rsplit(".end", 1)[0]


# PARAMETERS

def loop_parameters(folder, mode):
    rows = measure.read_complex(folder / f"loop_{mode}", 3)
    gain = [(frequency, measure.middlebrook(values[0], values[1])) for frequency, values in rows]
    feedback = [(frequency, values[2]) for frequency, values in rows]
    return fit.loop_fit(gain), fit.feedback_factor(feedback)


def transfer_parameters(folder, loop, farads):
    """Input pole and feedthrough from the closed-loop transfer of bitline charge to the output."""
    rows = measure.read_complex(folder / "transfer", 1)
    per_charge = [(frequency, values[0] * 2j * math.pi * frequency * farads) for frequency, values in rows]
    return fit.transfer_fit(per_charge, loop)


def slew_rates(folder):
    rows = measure.read_columns(folder / "slew.txt", 1)
    times = numpy.array([time for time, values in rows])
    volts = numpy.array([values[0] for time, values in rows])
    return fit.slew_rates(times, volts, 20e-9, 80e-9)


def column_levels(folder, log):
    found = measure.read_values(log, ["zero_end", "transfer_start", "integrate_end", "feedback_f"])
    rows = measure.read_columns(folder / "settle.txt", 1)
    stimulus = measure.read_columns(folder / "stimulus.txt", 3)
    return found, rows, stimulus


def first_fall(rows, column, threshold):
    for (time0, values0), (time1, values1) in zip(rows, rows[1:]):
        if values0[column] >= threshold > values1[column]:
            return time0 + (time1 - time0) * (values0[column] - threshold) / (values0[column] - values1[column])
    raise BenchError("rst_ph never falls in the column run")


# MODEL RUN

def model_run(folder, parameters, stimulus, vddd):
    lines = [f"{time * 1e9:.6f} {values[0] * 1e-12:.6e} {int(values[1] > vddd / 2)} {int(values[2] > vddd / 2)}"
             for time, values in stimulus]
    (folder / "model_stimulus.txt").write_text("\n".join(lines) + "\n")
    overrides = ",\n".join(f"  .{name}({value:.9g})" for name, value in parameters.items())
    (folder / "model_parameters.svh").write_text(overrides + "\n")
    build = ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
             str(ROOT / "model/colamp_model.sv"), str(ROOT / "model/settle_tb.sv")]
    for command in (build, ["vvp", "-n", str(folder / "model.vvp")]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with (folder / "model.log").open("a") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed, see model.log")
    if "model run complete" not in (folder / "model.log").read_text():
        raise BenchError("the model run did not reach its end, see model.log")
    return measure.read_columns(folder / "model_out.txt", 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    spice_init(folder)

    # Block runs for the loop and slew parameters. The loop is taken at the settled output of the step,
    # 0.7 V, where the 0.1% band is crossed.
    level = 0.7
    ngspice(folder, "loop", LOOP_DECK.format(level=level, root=ROOT))
    open_loop, beta = loop_parameters(folder, 0)
    reset, _ = loop_parameters(folder, 1)
    ngspice(folder, "slew", SLEW_DECK.format(level=0.3, root=ROOT, current=SLEW_CHARGE / 0.3e-9,
                                             back=-SLEW_CHARGE / 0.3e-9))
    rise, fall = slew_rates(folder)

    # Column run: the settling bench itself
    copy_sequencer(folder)
    log = ngspice(folder, "column", settle_deck(folder))
    found, circuit, stimulus = column_levels(folder, log)
    reset_end = first_fall(stimulus, 1, vddd / 2)
    vref = 0.3
    at_reset = numpy.interp(reset_end, [time for time, values in circuit], [values[0] for time, values in circuit])
    zero = measure.settled_value(circuit, found["zero_end"])
    integrate, charge_path = transfer_parameters(folder, open_loop, found["feedback_f"])

    parameters = {
        "CF_F": found["feedback_f"],
        "BETA": beta,
        "LOOP_GAIN": integrate["gain"],
        "CROSSOVER_HZ": integrate["crossover_hz"],
        "ZERO_HZ": integrate["zero_hz"],
        "P2_HZ": integrate["p2_hz"],
        "P3_HZ": integrate["p3_hz"],
        "INPUT_HZ": charge_path["input_hz"],
        "FEEDTHROUGH": charge_path["feedthrough"],
        "FEEDTHROUGH_HZ": charge_path["feedthrough_hz"],
        "RESET_LOOP_GAIN": reset["gain"],
        "RESET_CROSSOVER_HZ": reset["crossover_hz"],
        "RESET_ZERO_HZ": reset["zero_hz"],
        "RESET_P2_HZ": reset["p2_hz"],
        "RESET_P3_HZ": reset["p3_hz"],
        "SLEW_RISE_V_PER_S": rise,
        "SLEW_FALL_V_PER_S": fall,
        "OFFSET_V": at_reset - vref,
        "INJECTION_V": zero - at_reset,
    }
    model = model_run(folder, parameters, stimulus, vddd)

    circuit_seconds, circuit_step = measure.conversion_settling(circuit, found)
    model_seconds, model_step = measure.conversion_settling(model, found)
    error = abs(model_seconds - circuit_seconds) / circuit_seconds * 100
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"cf_ff = {parameters['CF_F'] * 1e15:.6g}")
    print(f"loop_fit_error_db = {open_loop['residual_db']:.4g}")
    print(f"transfer_fit_error_pct = {charge_path['residual_pct']:.4g}")
    print(f"reset_fit_error_db = {reset['residual_db']:.4g}")
    print(f"circuit_settling_ns = {circuit_seconds * 1e9:.6g}")
    print(f"model_settling_ns = {model_seconds * 1e9:.6g}")
    print(f"circuit_step_mv = {circuit_step * 1e3:.6g}")
    print(f"model_step_mv = {model_step * 1e3:.6g}")
    print(f"settling_error_pct = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, fit.FitError, KeyError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        sys.exit(1)
