# ---------------------------------------------------------------------------------------------------------------
# conftest.py                           fixtures shared by the test files
# ---------------------------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from woks.characterize import jobs


@pytest.fixture
def quick_models(tmp_path, monkeypatch):
    """The kit's tt section, with its files included one by one, which ngspice loads in about a second."""
    root = Path(jobs.PDK_ROOT) / jobs.PDK / "libs.tech" / "combined"
    lines = [".lib tt"] + [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                                         "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f'.include "{root}/continuous/{name}.spice"' for name in
              ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
               "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f'.include "{root}/{name}.spice"' for name in
              ("corners/tt", "corners/tt/specialized_cells", "rescap/res_typical__cap_typical",
               "rescap/res_typical__cap_typical__lin")]
    path = tmp_path / "models.lib"
    path.write_text("\n".join(lines + [".endl tt", ""]))
    monkeypatch.setattr(jobs, "MODELS", str(path))
