import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

# clk_ref starts high as in the loop deck, falls at first_fall and then toggles every half period.
HARNESS = """`timescale 1ps/1ps
module harness;
  logic [3:0] din = 4'b0010;
  wire [79:48] high;
  wire [47:16] middle;
  wire [15:0] low;
  wire done;
  integer first_fall = 1000;
  integer half = 4000;

  ctrl_cosim dut (.din, .dout_high(high), .dout_middle(middle), .dout_low(low), .done);

  initial begin
    void'($value$plusargs("first_fall=%d", first_fall));
    void'($value$plusargs("half=%d", half));
    #10 din[0] = 1'b1;
    #(first_fall - 10) din[1] = 1'b0;
    forever #(half) din[1] = ~din[1];
  end

  initial #40000 $finish;
endmodule
"""

WRITES = "0520\n0604\n0203\nff00\n"


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    (folder / "harness.sv").write_text(HARNESS)
    sources = [str(folder / "harness.sv"), str(ROOT / "bench/ctrl_cosim.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "harness.vvp")] + sources, check=True, capture_output=True, text=True)
    return folder / "harness.vvp"


def run(compiled, folder, writes, *plusargs):
    if writes is not None:
        (folder / "regwrites.hex").write_text(writes)
    result = subprocess.run(["vvp", "-n", str(compiled), *plusargs], cwd=folder, capture_output=True, text=True, timeout=60)
    return result, folder / "ctrl_log.txt"


def test_good_writes_are_counted_in_the_log(compiled, tmp_path):
    result, log = run(compiled, tmp_path, WRITES)
    assert result.returncode == 0, result.stdout
    table = measure.read_ctrl_log(log)
    assert table["writes"] == 3
    assert table["time_ps"].tolist() == [5001, 13001, 21001, 29001, 37001]


@pytest.mark.parametrize("writes, says", [
    (None, "regwrites.hex is missing"),
    ("0520\n2005\nff00\n", "entry 1 has address 20"),
    ("hello\n", "entry 0 is unreadable"),
    ("0520\n0604\n", "entry 2 is unreadable"),
])
def test_bad_register_file_stops_the_run(compiled, tmp_path, writes, says):
    result, log = run(compiled, tmp_path, writes)
    assert result.returncode != 0
    assert "FATAL" in result.stdout and says in result.stdout
    with pytest.raises(measure.MeasureError, match=says):
        measure.read_ctrl_log(log)


def test_reference_edge_during_the_writes_stops_the_run(compiled, tmp_path):
    result, log = run(compiled, tmp_path, WRITES, "+first_fall=11", "+half=2")
    assert result.returncode != 0
    assert "before the register writes ended" in result.stdout
    with pytest.raises(measure.MeasureError, match="before the register writes ended"):
        measure.read_ctrl_log(log)
