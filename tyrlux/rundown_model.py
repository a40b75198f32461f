"""The model over a run-down scale of 0.9 to 1.1, with this corner's run-down and every other block ideal."""

import sys

from . import conversion, model


def main():
    try:
        header, netlist, work = conversion.signoff_environment()
        deck = model.block_deck(work / "rundown", "rundown.sp", header, netlist)
        measured = model.run_block(deck, ("total_na", "total_n_na", "diff_na", "diff_n_na",
                                          "switch_charge_fc"))
        parameters = model.ideal_parameters()
        parameters.update({"rundown_total_na": measured["total_na"], "rundown_total_n_na": measured["total_n_na"],
                           "rundown_diff_na": measured["diff_na"], "rundown_diff_n_na": measured["diff_n_na"],
                           "rundown_switch_fc": measured["switch_charge_fc"]})
        parameter_file = work / "rundown.params"
        model.write_parameters(parameter_file, parameters,
                               "Tyrlux model parameters: ideal blocks, this corner's run-down")
        scaled, _ = model.review_points()
        results = model.run_sweep(work / "sweep", parameter_file, scaled)
        errors = model.scale_errors(results)
        figures = {"scale_error_ps": model.worst_magnitude(errors.values())}
        figures.update({f"scale_error_{scale:g}_ps": error for scale, error in errors.items()})
        model.print_figures(figures)
    except (model.ModelError, conversion.ConversionError, ValueError, OSError) as error:
        print(f"rundown_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
