import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text(encoding="utf-8"))


def test_startup_configuration_has_the_locked_corners():
    # signoff/startup.toml lists its corners itself, since including the locked limits would
    # bring every row of the mixer with them
    assert load("startup.toml")["corner"] == load("mixer.limits.toml")["corner"]


def test_startup_configuration_keeps_every_block_schematic():
    config = load("startup.toml")
    assert "layout" not in config["library"]
    assert all("layout" not in cell and "extracted" not in cell for cell in config.get("cell", []))
    assert [spec["name"] for spec in config["spec"]] == ["startup"]
