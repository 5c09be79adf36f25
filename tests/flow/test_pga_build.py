"""Whole-PGA sizing on the built tables."""

from pathlib import Path

from pennant import cli

SPEC = Path("specs/pga.toml")
TABLES = Path("build/gmid")


def test_infeasible_targets_name_the_binding_constraint(tmp_path, capsys):
    print("2 mA supply row with 200 MHz at code 31, on the tables of make gmid")
    text = SPEC.read_text()
    text = text.replace('limits = "signoff/pga.limits.toml"', f'limits = "{Path("signoff/pga.limits.toml").resolve()}"')
    text = text.replace("bandwidth_target_mhz = 25.0", "bandwidth_target_mhz = 200.0")
    assert "bandwidth_target_mhz = 200.0" in text
    spec = tmp_path / "pga.toml"
    spec.write_text(text)
    out = tmp_path / "pga" / "sizing.json"
    out.parent.mkdir()
    out.write_text("{}")
    code = cli.main(["size", "pga", "--spec", str(spec), "--tables", str(TABLES), "--out", str(out), "--jobs", "2"])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "binding constraint" in error and "200" in error
    assert list(out.parent.iterdir()) == []
