import os
import subprocess
from pathlib import Path

import pytest

from kimladder import logic

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")


def test_count_reads_one_line():
    assert logic.count("mismatch at 3 ns\nfailures = 4\n", "failures") == 4


def test_count_refuses_a_missing_line():
    with pytest.raises(logic.LogicError):
        logic.count("edges_checked = 10\n", "failures")


def test_count_refuses_a_repeated_line():
    with pytest.raises(logic.LogicError):
        logic.count("failures = 0\nfailures = 1\n", "failures")


def test_count_refuses_a_garbled_line():
    with pytest.raises(logic.LogicError):
        logic.count("failures = x\n", "failures")


def patched(tmp_path, old, new):
    text = logic.RTL.read_text()
    assert old in text
    path = tmp_path / "kl_phases.sv"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture
def kit():
    if not (Path(PDK_ROOT) / logic.KIT_CELLS).is_file():
        pytest.fail("the kit's cell models are missing, so the logic benches cannot run")
    return PDK_ROOT


def test_generator_passes_both_benches(tmp_path, kit):
    figures = logic.run(logic.RTL, tmp_path, kit)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["edges_checked"] > 100


def test_bench_catches_swapped_early_and_late_lines(tmp_path, kit):
    rtl = patched(tmp_path, "sg13g2_buf_16 u_p2e (.A(start2), .X(p2e));", "sg13g2_buf_16 u_p2e (.A(late2), .X(p2e));")
    assert logic.run(rtl, tmp_path, kit)["failures"] > 0


def test_bench_catches_a_short_gap(tmp_path, kit):
    rtl = patched(tmp_path, "kl_delay #(.STAGES(8)) u_gap1", "kl_delay #(.STAGES(2)) u_gap1")
    assert logic.run(rtl, tmp_path, kit)["failures"] > 0


def test_reset_test_catches_flops_without_reset(tmp_path, kit):
    rtl = patched(
        tmp_path,
        """  always_ff @(posedge sync_clock or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end""",
        """  always_ff @(posedge sync_clock) begin
    sync1 <= rst_n;
    sync2 <= sync1;
  end""",
    )
    assert logic.run(rtl, tmp_path, kit)["unknown_outputs"] > 0


def test_broken_rtl_fails(tmp_path, kit):
    rtl = patched(tmp_path, "endmodule", "endmodul")
    with pytest.raises(logic.LogicError):
        logic.run(rtl, tmp_path, kit)
