#!/usr/bin/env python3
"""Channel bench: the main sequence on the transistors and through the model at one corner."""

import os
import resource
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import agreement  # noqa: E402
import channel_post  # noqa: E402
import parameters  # noqa: E402

MODEL_RUN = os.path.join(ROOT, "build", "model", "model_run")


class BenchError(Exception):
    pass


def channel_deck(header, netlist, start):
    """benches/channel.sp with the corner's models and cells, the reference started at START."""
    with open(os.path.join(ROOT, "benches", "channel.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = parameters.start_reference(body, start, "xdut.")
    return "%s\n.include %s\n.include %s\n%s" % (title, header, netlist, body.replace("$ROOT", ROOT))


def run_channel(folder, environment, start):
    parameters.run_ngspice(folder, "channel", channel_deck(environment["SIGNOFF_HEADER"],
                                                           environment["SIGNOFF_NETLIST"], start))


def run_model(folder, parameter_path):
    """Main sequence through the logic and the model; returns the model's slice table."""
    charges = os.path.join(folder, "main_sequence.txt")
    with open(charges, "w") as handle:
        handle.write("".join("%.9e\n" % charge for charge in channel_post.SEQUENCE))
    table = os.path.join(folder, "model_slices.txt")
    effective = os.path.join(folder, "model_effective.txt")
    run = subprocess.run(["vvp", "-n", MODEL_RUN, "+parameters=" + parameter_path, "+charges=" + charges,
                          "+table=" + table, "+effective=" + effective],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise BenchError("the model run failed: %s" % (run.stdout + run.stderr).strip()[-400:])
    return charges, table, effective


def main():
    environment = os.environ
    try:
        folder = environment["SIGNOFF_DIR"]
        vdd = float(environment["SIGNOFF_VDD"])
        environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print("channel_bench: the corner is not set (%s)" % error, file=sys.stderr)
        return 1
    try:
        # the reference's settled state at this corner, from a warm start of the front end,
        # starts both the channel and the block runs
        block_folder = os.path.join(folder, "parameters")
        os.makedirs(block_folder, exist_ok=True)
        start = parameters.warm_start(block_folder, parameters.corner_environment(dict(environment)))
        run_channel(folder, environment, start)
        slices, figures = channel_post.measure(folder, vdd)
        transistor_table = os.path.join(folder, "channel_slices.txt")
        channel_post.write_table(transistor_table, slices)

        # model parameters from block runs at the channel's own trim code
        values = parameters.measure(block_folder, dict(environment), code=parameters.NOMINAL_CODE, start=start)
        parameter_path = os.path.join(folder, "model_parameters.txt")
        parameters.write_parameters(parameter_path, values)

        charges, model_table, effective = run_model(folder, parameter_path)
        found = agreement.disagreements(agreement.read_parameters(effective), agreement.read_charges(charges),
                                        agreement.read_table(transistor_table), agreement.read_table(model_table))
    except (BenchError, channel_post.InputError, agreement.InputError, parameters.SimulationError,
            ValueError, OSError, subprocess.TimeoutExpired) as error:
        print("channel_bench: %s" % error, file=sys.stderr)
        return 1

    model = agreement.read_table(model_table)
    for k in sorted(model):
        word = model[k]
        print("model slice %d: capid %d  code (%d, %2d)" % (k, word["capid"], word["exponent"], word["mantissa"]))
    for k, reason in found:
        print("pulse %d disagrees: %s" % (k, reason))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s = %.1f" % (usage.ru_utime + usage.ru_stime))
    print("model_disagree = %d" % len(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
