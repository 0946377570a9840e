import shutil
import subprocess
from pathlib import Path

import pytest

root = Path(__file__).resolve().parents[1]
cases = root / "tests" / "cases"
sources = [str(root / "model" / "biquad_model.sv"), str(root / "tb" / "model_tb.sv")]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

# what each bad parameter file must be refused for
BAD_FILES = {
    "model_params_bad_comma.txt": "line 31: c1_f: '2,40236e-11' is not a number",
    "model_params_bad_duplicate.txt": "line 32: c1_f given again, first on line 31",
    "model_params_bad_negative_c1.txt": "line 31: c1_f -2.40236e-11 is outside 1e-12 to 1e-10 F",
    "model_params_bad_gmro_zero.txt": "line 26: ota_gmro 0 is outside 10 to 1e+07",
    "model_params_bad_negative_weight.txt": "line 12: dac3_bit2_a -5.009e-09 is outside 1e-10 to 1e-06 A",
    "model_params_bad_q_ratio.txt": "line 28: qdac_ratio1 1.5 is not below qdac_ratio0",
    "model_params_bad_nan.txt": "line 32: c2_f: 'nan' is not a number",
    "model_params_bad_gmro_huge.txt": "line 26: ota_gmro 1e400 is outside 10 to 1e+07",
    "model_params_bad_c1_pf.txt": "line 31: c1_f 24.0236 is outside 1e-12 to 1e-10 F",
    "model_params_bad_c1_ff.txt": "line 31: c1_f 24023.6 is outside 1e-12 to 1e-10 F",
    "model_params_bad_c1_tiny.txt": "line 31: c1_f 4e-320 is outside 1e-12 to 1e-10 F",
    "model_params_bad_c1_huge.txt": "line 31: c1_f 1e400 is outside 1e-12 to 1e-10 F",
    "model_params_bad_temp_hot.txt": "line 2: temp_c 5000 is outside -40 to 125 C",
    "model_params_bad_temp_huge.txt": "line 2: temp_c 1e400 is outside -40 to 125 C",
    "model_params_bad_cload_huge.txt": "line 33: cload_x_f 1e400 is outside 0 to 1e-11 F",
    "model_params_bad_delay_huge.txt": "line 24: ota_delay_s 1e400 is outside 0 to 1e-05 s",
    "model_params_bad_slope_huge.txt": "line 23: ota_gm_per_a_slope 1e400 is outside -1e+08 to 1e+08 /V/A",
    "model_params_bad_bom_inside.txt": "line 31: a name holds byte 0xef at column 1, which is not printable",
}


def compile_tb(folder, *options):
    binary = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary), *sources], check=True)
    return binary


def run(binary, *arguments):
    return subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_tb(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_parameter_file_stops_the_model(binary, name):
    done = run(binary, f"+params={cases / name}")
    assert done.returncode != 0
    assert BAD_FILES[name] in done.stdout
    assert not any(line.startswith("model ") for line in done.stdout.splitlines())


def test_every_bad_file_is_listed():
    assert {path.name for path in cases.glob("model_params_bad_*.txt")} == set(BAD_FILES)


def test_good_parameter_file_runs(binary):
    done = run(binary, f"+params={cases / 'model_params_tt.txt'}", "+equations")
    assert done.returncode == 0
    assert "error" not in done.stdout.lower()
    assert sum(line.startswith("equations ") for line in done.stdout.splitlines()) == 128


def test_byte_order_mark_ahead_of_the_file_is_read(binary):
    plain = run(binary, f"+params={cases / 'model_params_tt.txt'}", "+equations")
    marked = run(binary, f"+params={cases / 'model_params_bom.txt'}", "+equations")
    assert (cases / "model_params_bom.txt").read_bytes().startswith(b"\xef\xbb\xbf")
    assert marked.returncode == 0
    figures = [line for line in marked.stdout.splitlines() if line.startswith("equations ")]
    assert len(figures) == 128
    assert figures == [line for line in plain.stdout.splitlines() if line.startswith("equations ")]


def test_each_unknown_code_warns(binary):
    done = run(binary, f"+params={cases / 'model_params_tt.txt'}", "+unknown")
    assert done.returncode == 0
    assert (done.stdout + done.stderr).count("unknown code") == 6


@pytest.mark.parametrize("celsius", ["-41", "126", "5000"])
def test_temperature_out_of_range_stops_the_model(binary, celsius):
    done = run(binary, f"+params={cases / 'model_params_tt.txt'}", "+equations", f"+temp={celsius}")
    assert done.returncode != 0
    assert f"temp_c reads {celsius} C, outside -40 to 125 C" in done.stdout + done.stderr
    assert not any(line.startswith("equations ") for line in done.stdout.splitlines())


def test_temperature_at_the_ends_of_its_range_runs(binary):
    for celsius in ("-40", "125"):
        done = run(binary, f"+params={cases / 'model_params_tt.txt'}", "+equations", f"+temp={celsius}")
        assert done.returncode == 0
        assert sum(line.startswith("equations ") for line in done.stdout.splitlines()) == 128


def test_unconnected_temperature_stops_the_model(tmp_path):
    done = run(compile_tb(tmp_path, "-Pmodel_tb.TEMP_PORT=0"), f"+params={cases / 'model_params_tt.txt'}",
               "+equations")
    assert done.returncode != 0
    assert "temp_c reads -1000 C" in done.stdout + done.stderr
    assert not any(line.startswith("equations ") for line in done.stdout.splitlines())
