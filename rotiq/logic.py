"""Logic bench: the sequencer inside the channel model, self-checked, and its reset test in Icarus."""

import subprocess
import sys

from . import model, spice

BENCHES = {"logic_tb": "model/logic_tb.sv", "reset_tb": "model/reset_tb.sv"}
PARAMETERS = spice.ROOT / "model" / "typical.args"
FOLDER = spice.ROOT / "build" / "logic"


class LogicError(RuntimeError):
    pass


def run(top, folder=FOLDER, arguments=()):
    folder.mkdir(parents=True, exist_ok=True)
    built = model.compile_bench(top, BENCHES[top], folder / f"{top}.vvp")
    done = subprocess.run(["vvp", "-n", str(built), *arguments], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(output)
    if done.returncode != 0 or "fatal" in output.lower():
        raise LogicError(f"{top} stopped: {output.strip()[-300:]}")
    return output


def main():
    try:
        arguments = model.plusargs(model.load(PARAMETERS))
        checked = spice.figures(run("logic_tb", arguments=arguments))
        reset = spice.figures(run("reset_tb", arguments=arguments))
        for name, figures in (("failures", checked), ("checks", checked), ("reset_unknowns", reset), ("samples", reset)):
            if name not in figures:
                raise LogicError(f"the logic run printed no {name}")
        if checked["checks"] < 1000 or reset["samples"] < 100:
            raise LogicError("the benches checked too little to judge")
    except (LogicError, model.ModelError) as error:
        sys.exit(f"logic bench failed: {error}")
    print("* sequencer in the channel model with typical parameters (model/typical.args), Icarus")
    print(f"checks = {int(checked['checks'])}")
    print(f"events = {int(checked['events'])}")
    print(f"failures = {int(checked['failures'])}")
    print(f"samples = {int(reset['samples'])}")
    print(f"reset_unknowns = {int(reset['reset_unknowns'])}")


if __name__ == "__main__":
    main()
