import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_figure_of_a_finished_run():
    assert logic.read_figure("check phase ran 9 times\nfailures = 7\nlogic_tb finished\n", "logic_tb", "failures") == 7


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "logic_tb finished\n",
    "failures = 0\nfailures = 0\nlogic_tb finished\n",
    "failures = x\nlogic_tb finished\n",
    "unknown_outputs = 0\nreset_tb finished\n",
    "",
])
def test_unfinished_or_garbled_run_fails(text):
    with pytest.raises(logic.RunFailed):
        logic.read_figure(text, "logic_tb", "failures")

