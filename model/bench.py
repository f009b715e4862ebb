import sys
from pathlib import Path

from measure.report import render
from measure.waveform import MeasureError

from . import characterise, fit
from .chain import Chain
from .measure import chain_figures, comparison, read_chain
from .spice import SimulationError, corner_files, environment


def compare(directory):
    logic = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    header, netlist = corner_files()

    parameters = characterise.characterise(directory, temperature)
    lines = characterise.parameter_lines(parameters, corner)
    parameter_file = directory / "model_params.spice"
    parameter_file.write_text("\n".join(lines) + "\n")

    model_data, model_seconds = Chain(model=True).simulate(directory, header, netlist, parameter_file)
    transistor_data, transistor_seconds = Chain(model=False).simulate(directory, header, netlist)
    model = chain_figures(read_chain(model_data), logic)
    transistor = chain_figures(read_chain(transistor_data), logic)

    figures = comparison(model, transistor)
    figures += [("model_cpu_s", model_seconds), ("transistor_cpu_s", transistor_seconds)]
    for device in characterise.DEVICES:
        for name, value in parameters[device].items():
            figures.append((f"{device}_{name}", float(value)))
    return figures


def main():
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        text = render(compare(directory))
    except (SimulationError, MeasureError, fit.FitError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
