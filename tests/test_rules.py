import ast
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from flightcells import rules
from flightcells.rules import RuleError


@pytest.fixture(scope="session")
def document():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's rule values can't be read"
    return rules.kit_values()


def edit(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the table exactly once"
    return text.replace(old, new)


def without_section(text, name):
    start = text.index(f"[{name}]")
    end = text.find("\n[", start + 1)
    return text[:start] + (text[end + 1:] if end >= 0 else "")


# the committed table

def test_real_table_loads():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the real table can't be checked"
    table = rules.load()
    assert table.grid == 0.005
    assert table["Act.b"] == 0.21
    assert table["ring.gap"] == 0.40
    assert table["site_width"] == 0.48
    assert table.layer("Metal1.pin") == (8, 2)


def test_unknown_rule_name_refused(table_rules):
    with pytest.raises(KeyError, match="no rule named 'M9.a'"):
        table_rules["M9.a"]
    with pytest.raises(RuleError, match="unknown layer 'Metal9'"):
        table_rules.layer("Metal9")


# structure

@pytest.mark.parametrize("section", rules.SECTIONS)
def test_missing_section(table_text, own_reference, section):
    with pytest.raises(RuleError, match=rf"no \[{section}\] section"):
        rules.parse(without_section(table_text, section), own_reference)


def test_unknown_section(table_text, own_reference):
    with pytest.raises(RuleError, match=r"unknown sections \['metal2'\]"):
        rules.parse(table_text + "\n[metal2]\nwidth = 0.2\n", own_reference)


def test_missing_template_value(table_text, own_reference):
    text = edit(table_text, "nmos_width = 0.74\n", "")
    with pytest.raises(RuleError, match="no template value 'nmos_width'"):
        rules.parse(text, own_reference)


@pytest.mark.parametrize("name", rules.KIT_RULES)
def test_missing_kit_rule(table_text, own_reference, name):
    lines = [line for line in table_text.splitlines(keepends=True) if not line.startswith(f'"{name}" = ')]
    assert len(lines) == len(table_text.splitlines()) - 1
    with pytest.raises(RuleError, match=rf"^rule table has no kit rule '{name}'$"):
        rules.parse("".join(lines), own_reference)


def test_missing_grid(table_text, own_reference):
    text = edit(table_text, "[grid]\nmanufacturing = 0.005\n", "[grid]\n")
    with pytest.raises(RuleError, match=r"^rule table has no grid.manufacturing$"):
        rules.parse(text, own_reference)


def test_missing_hardening_rule(table_text, own_reference):
    text = edit(table_text, '"ring.gap" = 0.40\n', "")
    with pytest.raises(RuleError, match="no hardening rule 'ring.gap'"):
        rules.parse(text, own_reference)


# garbled values

@pytest.mark.parametrize("old, new, message", [
    ("site_width = 0.48", 'site_width = "0.48"', r"template.site_width: '0.48' is not a number"),
    ("height = 5.88", "height = nan", "template.height: nan is not a length"),
    ('"ring.width" = 0.30', '"ring.width" = -0.30', "hardening rule ring.width: -0.3 is not a length"),
    ('"Act.a" = { min = 0.15 }', '"Act.a" = { min = "0.15" }', "kit rule Act.a: '0.15' is not a number"),
    ('"Act.a" = { min = 0.15 }', '"Act.a" = { least = 0.15 }', "kit rule Act.a: write one of"),
    ('"Act.a" = { min = 0.15 }', '"Act.a" = 0.15', "kit rule Act.a: write one of"),
    ("manufacturing = 0.005", "manufacturing = true", "grid.manufacturing: True is not a number"),
    ("manufacturing = 0.005", "manufacturing = 0.0", "grid.manufacturing must be positive"),
])
def test_garbled_value(table_text, own_reference, old, new, message):
    with pytest.raises(RuleError, match=message):
        rules.parse(edit(table_text, old, new), own_reference)


@pytest.mark.parametrize("old, new, message", [
    ("Metal1 = [8, 0]", "Metal1 = 8", "layer Metal1 is 8"),
    ("[grid]\nmanufacturing = 0.005", "grid = 0.005", "grid"),
], ids=["layer-number", "grid-number"])
def test_garbled_shape(table_text, own_reference, old, new, message):
    with pytest.raises(RuleError, match=message):
        rules.parse(edit(table_text, old, new), own_reference)


@pytest.mark.parametrize("value", ["No value", float("nan"), None])
def test_document_without_value(table_text, own_reference, value):
    reference = dict(own_reference, **{"Act.a": value})
    with pytest.raises(RuleError, match="kit rule Act.a has no value in the layout rules document"):
        rules.parse(table_text, reference)


def test_not_toml(own_reference):
    with pytest.raises(RuleError, match="not TOML"):
        rules.parse("[grid\nmanufacturing = 0.005\n", own_reference)


# layers

def test_unknown_layer(table_text, own_reference):
    text = edit(table_text, "Metal1 = [8, 0]\n", "Metal1 = [8, 0]\nMetal9 = [9, 0]\n")
    with pytest.raises(RuleError, match="unknown layer 'Metal9'"):
        rules.parse(text, own_reference)


def test_wrong_gds_number(table_text, own_reference):
    text = edit(table_text, "Metal1 = [8, 0]", "Metal1 = [9, 0]")
    with pytest.raises(RuleError, match=r"layer Metal1 is \[9, 0\], the kit has \[8, 0\]"):
        rules.parse(text, own_reference)


def test_wrong_datatype(table_text, own_reference):
    text = edit(table_text, '"Metal1.pin" = [8, 2]', '"Metal1.pin" = [8, 0]')
    with pytest.raises(RuleError, match=r"layer Metal1.pin is \[8, 0\]"):
        rules.parse(text, own_reference)


def test_missing_layer(table_text, own_reference):
    text = edit(table_text, "TEXT = [63, 0]\n", "")
    with pytest.raises(RuleError, match="no layer 'TEXT'"):
        rules.parse(text, own_reference)


# limits against the kit's document

def test_minimum_at_document_passes(table_text, document):
    assert document["Act.b"] == 0.21
    assert rules.parse(table_text, document)["Act.b"] == 0.21
    raised = edit(table_text, '"Act.b" = { min = 0.21 }', '"Act.b" = { min = 0.215 }')
    assert rules.parse(raised, document)["Act.b"] == 0.215


def test_minimum_below_document(table_text, document):
    text = edit(table_text, '"Act.b" = { min = 0.21 }', '"Act.b" = { min = 0.205 }')
    with pytest.raises(RuleError, match="Act.b = 0.205 is below the document's minimum 0.21"):
        rules.parse(text, document)


def test_area_below_document(table_text, document):
    text = edit(table_text, '"Act.d" = { area = 0.122 }', '"Act.d" = { area = 0.121 }')
    with pytest.raises(RuleError, match="Act.d = 0.121 is below the document's minimum 0.122"):
        rules.parse(text, document)


def test_maximum_above_document(table_text, document):
    assert document["LU.d"] == 6.0
    text = edit(table_text, '"LU.d" = { max = 6.0 }', '"LU.d" = { max = 6.005 }')
    with pytest.raises(RuleError, match="LU.d = 6.005 is above the document's maximum 6.0"):
        rules.parse(text, document)


def test_maximum_lowered_passes(table_text, document):
    text = edit(table_text, '"LU.d" = { max = 6.0 }', '"LU.d" = { max = 5.995 }')
    assert rules.parse(text, document)["LU.d"] == 5.995


def test_rule_not_in_document(table_text, document):
    text = edit(table_text, '"Act.a" = { min = 0.15 }', '"Act.a" = { min = 0.15 }\n"Act.zz" = { min = 0.2 }')
    with pytest.raises(RuleError, match="Act.zz is not in the layout rules document"):
        rules.parse(text, document)


# grid

def test_off_grid_template_value(table_text, own_reference):
    text = edit(table_text, "site_width = 0.48", "site_width = 0.482")
    with pytest.raises(RuleError, match="site_width = 0.482 is off the 0.005 um grid"):
        rules.parse(text, own_reference)


def test_on_grid_template_value_passes(table_text, own_reference):
    text = edit(table_text, "site_width = 0.48", "site_width = 0.485")
    assert rules.parse(text, own_reference)["site_width"] == 0.485


def test_off_grid_hardening_rule(table_text, own_reference):
    text = edit(table_text, '"ring.gap" = 0.40', '"ring.gap" = 0.401')
    with pytest.raises(RuleError, match="ring.gap = 0.401 is off the 0.005 um grid"):
        rules.parse(text, own_reference)


# the kit's reference files

@pytest.fixture
def fake_kit(tmp_path, document):
    real = Path(os.environ["PDK_ROOT"]) / rules.KIT
    for name in (rules.KIT_VALUES,) + rules.KIT_TABLES:
        target = tmp_path / rules.KIT / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / name, target)
    return tmp_path


def test_fake_kit_copy_loads(fake_kit):
    assert rules.load(pdk_root=fake_kit)["LU.d1"] == 6.0


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        rules.load()


def test_missing_kit(tmp_path):
    with pytest.raises(RuleError, match="can't read the kit's rule values from .*nokit"):
        rules.load(pdk_root=tmp_path / "nokit")


@pytest.mark.parametrize("text", ["{ not json", '{"rules": {}}', "", "[]", '{"drc_rules": []}'])
def test_garbled_kit_values(fake_kit, text):
    (fake_kit / rules.KIT / rules.KIT_VALUES).write_text(text)
    with pytest.raises(RuleError, match="can't read the kit's rule values"):
        rules.load(pdk_root=fake_kit)


@pytest.mark.parametrize("name", rules.KIT_TABLES)
def test_missing_kit_rule_table(fake_kit, name):
    (fake_kit / rules.KIT / name).unlink()
    with pytest.raises(RuleError, match="can't read the kit's rule table"):
        rules.load(pdk_root=fake_kit)


def test_kit_rule_table_not_utf8(fake_kit):
    path = fake_kit / rules.KIT / rules.KIT_TABLES[1]
    path.write_bytes(path.read_bytes() + b"| LU.d1 | extension \xb5m | 6.0 |\n")
    with pytest.raises(RuleError, match=re.escape(f"the kit's rule table {path} is not UTF-8 text")):
        rules.load(pdk_root=fake_kit)


def test_garbled_kit_rule_table(fake_kit):
    (fake_kit / rules.KIT / rules.KIT_TABLES[1]).write_text("LU.d1 six\n| LU.d1 | extension | six |\n")
    with pytest.raises(RuleError, match="holds no rule with a value"):
        rules.load(pdk_root=fake_kit)


def test_missing_table(tmp_path):
    with pytest.raises(RuleError, match="can't read the rule table"):
        rules.load(tmp_path / "sg13g2.toml", pdk_root=tmp_path / "nokit")


def test_table_not_utf8(tmp_path, table_text):
    path = tmp_path / "sg13g2.toml"
    path.write_bytes(edit(table_text, "Lengths in um.", "Lengths in \xb5m.").encode("latin-1"))
    with pytest.raises(RuleError, match=re.escape(f"the rule table {path} is not UTF-8 text")):
        rules.load(path, pdk_root=tmp_path / "nokit")


# the kit rules that the generator reads

def kit_names_read(source, names):
    """Every string constant of a module that is one of the given rule names."""
    return {node.value for node in ast.walk(ast.parse(source))
            if isinstance(node, ast.Constant) and isinstance(node.value, str) and node.value in names}


def test_kit_rule_scan_finds_a_read():
    assert kit_names_read('width = r["M1.d"] + rules["NW.c"]\nname = "M1"\n', {"M1.d", "NW.c", "M1.e"}) == {"M1.d", "NW.c"}


def test_required_kit_rules_match_the_code(table_text, document):
    names = set(tomllib.loads(table_text)["kit"]) | set(document)
    read = set()
    for path in sorted((rules.ROOT / "flightcells").rglob("*.py")):
        if path.name != "rules.py":
            read |= kit_names_read(path.read_text(), names)
    assert read, "no kit rule name found in the generator"
    assert sorted(read - set(rules.KIT_RULES)) == [], "read by the generator but not required of the table"
    assert sorted(set(rules.KIT_RULES) - read) == [], "required of the table but read nowhere"
