"""Model against transistors: the block characterisation, the model and one conversion at 3 ns and 20 fC."""

import sys

from . import conversion, frontend, model_bench, waveform

POINT = (3.0, 20.0)


def main():
    try:
        header, netlist, work = conversion.signoff_environment()
        deck = conversion.write_deck(work / "conversion", *POINT, header, netlist)
        parameters, _, extra = model_bench.characterise(
            work, header, netlist, extra={"conversion": lambda: conversion.run_one(deck)})
        transistors = extra["conversion"]
        parameter_file = work / "model.params"
        model_bench.write_parameters(parameter_file, parameters,
                                     "Tyrlux model parameters from this corner's block benches")
        (model,) = model_bench.run_sweep(work / "sweep", parameter_file, [(*POINT, 1.0)])
    except (model_bench.ModelError, conversion.ConversionError, waveform.WaveformError,
            frontend.BenchError, ValueError, OSError, KeyError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1
    print(f"transistor_code_total = {transistors['code_total']}")
    print(f"transistor_code_diff = {transistors['code_diff']}")
    print(f"model_code_total = {model['code_total']}")
    print(f"model_code_diff = {model['code_diff']}")
    print(f"code_total_diff_lsb = {abs(model['code_total'] - transistors['code_total'])}")
    print(f"code_diff_lsb = {abs(model['code_diff'] - transistors['code_diff'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
