"""Whole channel at one corner: block characterisation, the model's sweeps, and the conversion they are held against."""

import sys

from . import codes, conversion, frontend, light, model, schedule, waveform

POINT = (3.0, 20.0)


def conversion_figures(folder, tau_ns):
    """Codes, centroid, power and ready of one whole-channel conversion run in folder."""
    result = waveform.read_codes(folder / "codes.txt", schedule.done_ns())
    if not result["done"]:
        raise waveform.WaveformError(f"{folder / 'codes.txt'}: done is low at the end of the run")
    centroid = codes.centroid_ns(result["code_total"], result["code_diff"])
    reference = light.centroid(tau_ns)
    return {
        "code_total": result["code_total"],
        "code_diff": result["code_diff"],
        "overflow": result["overflow"],
        "centroid_ns": centroid,
        "reference_centroid_ns": reference,
        "centroid_error_ns": centroid - reference,
        "uncalibrated_lifetime_ns": centroid - codes.INSTRUMENT_CENTROID_NS,
        **model.printed(folder / "run.log", ("power_uw", "ready_us")),
    }


def agreement_figures(transistors, model_point):
    return {
        "model_code_total": model_point["code_total"],
        "model_code_diff": model_point["code_diff"],
        "code_total_diff_lsb": abs(model_point["code_total"] - transistors["code_total"]),
        "code_diff_lsb": abs(model_point["code_diff"] - transistors["code_diff"]),
    }


def main():
    try:
        header, netlist, work = conversion.signoff_environment()

        # blocks and the conversion side by side
        deck = conversion.write_deck(work / "conversion", *POINT, header, netlist)
        parameters, frames, _ = model.characterise(
            work, header, netlist, frontend.runs(), extra={"conversion": lambda: conversion.run_ngspice(deck, long=True)})
        transistors = conversion_figures(deck.parent, POINT[0])

        # model sweeps on this corner's parameters
        parameter_file = work / "model.params"
        model.write_parameters(parameter_file, parameters, "Tyrlux model parameters from this corner's block benches")
        results = model.run_sweep(work / "sweep", parameter_file, model.sweep_points())

        ideal_file = work / "ideal.params"
        model.write_parameters(ideal_file, model.ideal_parameters(), "Tyrlux model parameters: ideal blocks")
        scaled_points, low_points = model.review_points()
        scaled = model.run_sweep(work / "review_scale", ideal_file, scaled_points)
        low = model.run_sweep(work / "review_low", parameter_file, low_points)

        array = model.run_array_sweep(work / "array", parameter_file, model.array_scales(), model.array_conversions())

        (model_point,) = [item for item in results if (item["tau"], item["charge"]) == POINT]
        figures = dict(transistors)
        figures.update(agreement_figures(transistors, model_point))
        figures.update(model.model_figures(results))
        figures.update(model.review_figures(scaled, low))
        figures.update(model.array_figures(array))
        figures.update({f"frontend_{name}": value for name, value in frontend.figures(frames).items()})
        figures.update({f"parameter_{name}": value for name, value in parameters.items()})
        model.print_figures(figures)
    except (model.ModelError, conversion.ConversionError, waveform.WaveformError, frontend.BenchError,
            ValueError, OSError, KeyError) as error:
        print(f"channel_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
