import tomllib

from cauldron_lna import arrays

from conftest import CASES, DESIGN, ROOT

CONFIG = ROOT / "signoff" / "lna.toml"
TOP = "lna"


def cells(config_path):
    config = tomllib.loads(config_path.read_text())
    names = set(config.get("library", {}).get("cells", []))
    names |= {entry["name"] for entry in config.get("cell", [])}
    return names - {TOP}


def unlisted(arrays_path, config_path):
    """(arrays the config does not sign off, cells of the config that no array describes)"""
    names = {array.name for array in arrays.load(arrays_path)}
    listed = cells(config_path)
    return names - listed, listed - names


def test_every_array_signed_off():
    assert unlisted(DESIGN, CONFIG) == (set(), set())


def test_differing_lists_found():
    assert unlisted(CASES / "lists_arrays_extra.toml", CASES / "lists_config_short.toml") == ({"c_three"}, set())
