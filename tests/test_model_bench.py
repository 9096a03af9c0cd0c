import subprocess
from pathlib import Path

import pytest

from regfile import model_bench, scenario, vectors

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model_bench"


def case(name):
    return (CASES / name).read_text()


# PARAMETERS

def test_each_parameter_takes_the_slower_port():
    found = model_bench.parameters(1.2, [("blocks", case("blocks.log"))])
    assert found["read_current_ua"] == 41.0
    assert found["bitline_capacitance_ff"] == pytest.approx(19.8967)
    assert found["clock_to_wordline_ns"] == pytest.approx(0.850)
    assert found["strobe_width_ns"] == pytest.approx(0.30)
    assert found["strobe_to_output_ns"] == pytest.approx(0.25)
    assert found["sense_trip_v"] == pytest.approx(0.7059148)
    assert found["replica_capacitance_ff"] == pytest.approx(31.2083)
    assert found["replica_current_ua"] == pytest.approx(45.249)
    assert found["replica_trip_v"] == pytest.approx(0.7059157)
    assert found["replica_trip_to_done_ns"] == pytest.approx(0.26)
    assert found["supply_v"] == 1.2


def test_the_worst_does_not_depend_on_the_order_of_the_ports():
    lines = case("blocks.log").splitlines()
    swapped = "\n".join(line.replace("port0", "portX").replace("port1", "port0").replace("portX", "port1")
                        for line in reversed(lines))
    assert (model_bench.parameters(1.2, [("swapped", swapped)])
            == model_bench.parameters(1.2, [("blocks", case("blocks.log"))]))


@pytest.mark.parametrize("order", [("blocks.log", "replica_again.log"), ("replica_again.log", "blocks.log")])
def test_a_replica_figure_given_twice_takes_the_later_strobe(order):
    found = model_bench.parameters(1.2, [(name, case(name)) for name in order])
    assert found["replica_capacitance_ff"] == pytest.approx(31.2083)
    assert found["replica_current_ua"] == pytest.approx(40.0)
    assert found["replica_trip_v"] == pytest.approx(0.7059157)
    assert found["replica_trip_to_done_ns"] == pytest.approx(0.31)


@pytest.mark.parametrize("name", ["no_replica.log", "not_finite.log", "replica_garbled.log"])
def test_a_missing_or_garbled_parameter_fails(name):
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parameters(1.2, [(name, case(name))])


@pytest.mark.parametrize("name", ["replica_capacitance_ff", "replica_current_ua", "replica_trip_v",
                                  "replica_trip_to_done_ns"])
def test_each_replica_figure_is_needed(name):
    text = "\n".join(line for line in case("blocks.log").splitlines() if not line.startswith(name))
    with pytest.raises(model_bench.ModelBenchError, match=name):
        model_bench.parameters(1.2, [("blocks", text)])


@pytest.mark.parametrize("line, bad", [("replica_current_ua = 45.249", "replica_current_ua = -45.249"),
                                       ("replica_capacitance_ff = 31.2083", "replica_capacitance_ff = 0"),
                                       ("replica_trip_to_done_ns = 0.26", "replica_trip_to_done_ns = -0.26"),
                                       ("replica_trip_v      =  7.059157e-01", "replica_trip_v = 1.25")])
def test_a_replica_figure_of_the_wrong_sign_or_range_fails(line, bad):
    # every value is checked, not only the one taken
    text = case("blocks.log").replace(line, f"{line}\n{bad}")
    with pytest.raises(model_bench.ModelBenchError, match=bad.split()[0]):
        model_bench.parameters(1.2, [("blocks", text)])


def test_a_trip_outside_the_supply_fails():
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.parameters(0.6, [("blocks", case("blocks.log"))])


# FIGURES

def test_access_error_is_relative_to_the_transistors_and_unsigned():
    assert model_bench.access_error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model_bench.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model_bench.access_error_pct(2.0, 1.0) == pytest.approx(100.0)


def test_figures_of_the_bench():
    parameters = "\n".join(f"{name} = {value}" for name, value in
                           model_bench.parameters(1.2, [("blocks", case("blocks.log"))]).items())
    found = dict(model_bench.figures(parameters, case("model_read.log"), case("random.log"), case("transistor.txt")))
    assert found["access_ns"] == 1.8
    assert found["transistor_access_ns"] == 2.0
    assert found["access_error_pct"] == pytest.approx(10.0)
    assert found["random_errors"] == 3


def test_the_model_alone_gives_its_own_figures():
    parameters = "\n".join(f"{name} = 1" for name in model_bench.WORST)
    found = model_bench.figures(parameters, case("model_read.log"), case("random.log"))
    assert found == [("access_ns", 1.8), ("margin_ns", 0.4), ("read_errors", 0), ("random_errors", 3)]


@pytest.mark.parametrize("model, transistor", [("model_missed.log", "transistor.txt"),
                                                ("model_read.log", "garbled.txt"),
                                                ("model_missed.log", None)])
def test_a_missing_access_figure_fails(model, transistor):
    parameters = "\n".join(f"{name} = 1" for name in model_bench.WORST)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.figures(parameters, case(model), case("random.log"), transistor and case(transistor))


def test_the_model_alone_prints_no_transistor_figure(tmp_path, capsys):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("\n".join(f"{name} = 1" for name in model_bench.WORST))
    model_bench.main(["figures", str(parameters), str(CASES / "model_read.log"), str(CASES / "random.log")])
    printed = capsys.readouterr().out
    assert "access_ns = 1.8\n" in printed
    assert "random_errors = 3\n" in printed
    assert "transistor" not in printed and "access_error_pct" not in printed


@pytest.mark.parametrize("transistor", [[str(CASES / "transistor.txt")], []])
def test_a_missing_file_fails(tmp_path, transistor):
    with pytest.raises(SystemExit):
        model_bench.main(["figures", str(tmp_path / "none.txt"), str(CASES / "model_read.log"),
                          str(CASES / "random.log"), *transistor])


def test_a_missing_random_sequence_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_bench.main(["figures", str(CASES / "blocks.log"), str(CASES / "model_read.log"),
                          str(tmp_path / "random.log")])


# MODEL

def run_model(tmp_path, bench, **parameters):
    path = tmp_path / f"{bench}.txt"
    path.write_text("\n".join(vectors.lines(bench, 1)) + "\n")
    defines = [f"-Pread_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), *defines,
                    str(ROOT / "model" / "regfile.sv"), str(ROOT / "model" / "read_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+vectors={path}"],
                         check=True, capture_output=True, text=True)
    return model_bench.figures_in(run.stdout)


def test_a_strobed_read_takes_wordline_replica_and_output(tmp_path):
    found = run_model(tmp_path, "model_read",
                      clock_to_wordline_ns=0.9, strobe_to_output_ns=0.3)
    assert found["access_ns"] == [pytest.approx(1.8)]
    assert found["errors"] == [0]


def test_the_replica_delay_is_its_bitline_fall_and_its_gate(tmp_path):
    # 30 fF over 0.5 V at 50 uA is 0.3 ns, then 0.25 ns to DONE
    found = run_model(tmp_path, "model_read", clock_to_wordline_ns=0.9, strobe_to_output_ns=0.3, supply_v=1.2,
                      replica_capacitance_ff=30.0, replica_current_ua=50.0, replica_trip_v=0.7,
                      replica_trip_to_done_ns=0.25)
    assert found["access_ns"] == [pytest.approx(1.75, abs=1e-3)]
    assert found["errors"] == [0]


def test_a_replica_bitline_loaded_twice_strobes_one_fall_later(tmp_path):
    found = run_model(tmp_path, "model_read", clock_to_wordline_ns=0.9, strobe_to_output_ns=0.3, supply_v=1.2,
                      replica_capacitance_ff=60.0, replica_current_ua=50.0, replica_trip_v=0.7,
                      replica_trip_to_done_ns=0.25)
    assert found["access_ns"] == [pytest.approx(2.05, abs=1e-3)]


def test_a_late_bitline_sets_the_access(tmp_path):
    # 20 fF over 0.5 V at 13 uA is 0.769 ns, past the strobe at 1.5 ns but inside its 0.3 ns window
    found = run_model(tmp_path, "model_read", read_current_ua=13.0, bitline_capacitance_ff=20.0,
                      supply_v=1.2, sense_trip_v=0.7)
    assert found["access_ns"] == [pytest.approx(0.9 + 20.0 * 0.5 / 13.0 + 0.3, abs=1e-3)]
    assert found["margin_ns"] == [pytest.approx(1.8 - 0.9 - 20.0 * 0.5 / 13.0, abs=1e-3)]


def test_a_bitline_that_misses_the_strobe_reads_wrong(tmp_path):
    found = run_model(tmp_path, "model_read", read_current_ua=10.0)
    assert "access_ns" not in found
    assert found["errors"][0] > 0


def test_the_random_sequence_reads_right_on_good_parameters(tmp_path):
    found = run_model(tmp_path, "random")
    assert found["errors"] == [0]
    assert len(scenario.random_sequence()) >= 1000
    assert sum(cycle.we and cycle.wa in (cycle.ra0, cycle.ra1) for cycle in scenario.random_sequence()) > 50


# BENCH SCRIPT

BLOCKS = ("sense_trip", "read_current", "bitline", "replica_trip", "replica_current", "replica_bitline", "read_path")


def bench_folder(tmp_path):
    root = tmp_path / "root"
    (root / "build" / "vectors").mkdir(parents=True)
    for name in ("model", "python"):
        (root / name).symlink_to(ROOT / name)
    for bench in ("model_read", "random"):
        (root / "build" / "vectors" / f"{bench}.txt").write_text("\n".join(vectors.lines(bench, 1)) + "\n")
    folder = tmp_path / "run"
    for block in BLOCKS:
        (folder / block).mkdir(parents=True)
        (folder / block / "run.log").write_text(case("blocks.log"))
    return root, folder


def run_figures(folder, *arguments):
    return subprocess.run(["bash", str(ROOT / "benches" / "model_figures.sh"), *map(str, arguments)],
                          cwd=folder, capture_output=True, text=True)


def test_the_bench_script_runs_the_model_alone(tmp_path):
    root, folder = bench_folder(tmp_path)
    run = run_figures(folder, root, 1.2)
    assert run.returncode == 0, run.stderr
    found = model_bench.figures_in(run.stdout)
    assert found["access_ns"] == [pytest.approx(0.85 + 31.2083 * (1.2 - 0.7059157) / 45.249 + 0.26 + 0.25, abs=1e-3)]
    assert found["random_errors"] == [0]
    assert "transistor_access_ns" not in found and "access_error_pct" not in found


@pytest.mark.parametrize("block", BLOCKS)
def test_the_bench_script_fails_on_a_missing_block_log(tmp_path, block):
    root, folder = bench_folder(tmp_path)
    (folder / block / "run.log").unlink()
    assert run_figures(folder, root, 1.2).returncode != 0


def test_the_bench_script_refuses_a_wrong_argument_count(tmp_path):
    root, folder = bench_folder(tmp_path)
    assert run_figures(folder, root).returncode != 0
    assert run_figures(folder, root, "stimulus.inc", 1.2, "extra").returncode != 0
