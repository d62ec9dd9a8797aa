#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

runner = model.model_run()


def print_steps(params):
    fine = params["dco_fine_hz"]
    print(f"fine_lsb_khz = {abs(fine) / 1e3:.2f}")
    print(f"half_lsb = {params['dco_half_hz'] / fine:.3f}")
    print(f"prop_lsb = {params['dco_prop_hz'] / fine:.3f}")
    print(f"div_delay_ps = {params['div_delay_s'] * 1e12:.2f}")
    print(f"ref_delay_ps = {params['ref_delay_s'] * 1e12:.2f}")
    print(f"bbpd_offset_ps = {params['bbpd_offset_s'] * 1e12:.3f}", flush=True)


def main():
    run = loop.corner()
    folder = run["dir"]
    loop.spiceinit(folder)

    # The detector decks stay in, because the limit cycle moved by 0.02 ps between switching
    # points of 0 and -1.9 ps.
    notes = [f"doglock model parameters at the {run['name']} corner, measured on transistors by bench/fine.py "
             "with the DCO and detector decks of bench/model.py",
             "bbpd_sigma_s is 0 and the other noise entries are left out: the limit cycle runs without noise"]
    params, _, _ = model.measure_blocks(run, {}, notes)
    print_steps(params)

    # LIMIT CYCLE
    path = folder / "params.txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    model.print_figures(runner.limit_cycle(path, folder / "model"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min_model = {(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60:.2f}")
    loop.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (model.ModelBenchError, loop.LoopError, measure.MeasureError, runner.ParamsError,
            runner.CaseError) as error:
        print(f"fine: {error}", file=sys.stderr)
        sys.exit(1)
