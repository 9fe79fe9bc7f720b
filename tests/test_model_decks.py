"""Decks of the model bench"""

import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subcircuit(path, name):
    """Lines of one subcircuit, without comments and blank lines."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = [line.strip() for line in handle.read().splitlines()]
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    stop = lines.index(f".ends {name}", start)
    return [line for line in lines[start:stop + 1] if line and not line.startswith("*")]


def test_tank_deck_holds_the_top_but_for_the_tail():
    print("comparing the receiver of benches/model_tank.sp with spice/rustle.spice")
    top = subcircuit("spice/rustle.spice", "rustle")
    expected = [line.replace(" itail idet det_out ", " tail_off idet det_out ")
                if line.startswith("x_core ") else line for line in top[:-1]]
    expected += ["v_tail_off tail_off vss 0", "i_test outn outp dc 0 ac 1", top[-1]]
    assert subcircuit("benches/model_tank.sp", "rustle") == expected


def test_model_bench_sets_every_parameter_of_ook_param():
    print("reading benches/ook.param and the parameters that benches/model.py writes")
    with open(os.path.join(ROOT, "benches", "ook.param")) as handle:
        names = [word.split("=")[0] for line in handle if line.startswith(".param ")
                 for word in line.split()[1:]]
    spec = importlib.util.spec_from_file_location("model_bench",
                                                  os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert sorted(names) == sorted(bench.ook_parameters(0.0, 20e-3, 1.5e-6))
