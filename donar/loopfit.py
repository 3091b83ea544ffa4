# =============================================================================
# loopfit.py  block fit and linear loop, without the model's runs
# =============================================================================

import sys

from donar import fit as fitting
from donar import linear, measure, model, ngspice, vco


def main():
    # The codes come from the search rule at vmid, because the logic's own search needs the
    # model's cold-start runs. The sweep uses them only for the lock points that lie inside the
    # tracker window, beside the window's three points.
    fit, _ = fitting.fit_corner(other=False)
    codes = model.search_codes(fit)

    # fit
    model.report_fit(fit)
    print("# band codes from the search rule at vmid, model: " + model.code_list(codes))

    # bandwidth and margin over every mode, band and icp trim
    model.report_sweep(fit, codes)

    model.show("cpu_s", ngspice.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fitting.FitError, linear.LoopError, measure.MeasureError, vco.BenchError,
            ngspice.SimulationError, OSError, KeyError) as error:
        print(f"loopfit: {error}", file=sys.stderr)
        sys.exit(1)
