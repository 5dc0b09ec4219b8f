# lclayout technology writer
import json
import os
import shutil

import pytest

import make_tech

KIT = "ihp-sg13g2"
PDK_ROOT = os.environ.get("PDK_ROOT", "")


def fake_kit(root, rules):
    deck = os.path.join(root, KIT, make_tech.RULE_DECK)
    os.makedirs(os.path.dirname(deck))
    with open(deck, "w") as handle:
        if isinstance(rules, str):
            handle.write(rules)
        else:
            json.dump({"drc_rules": rules}, handle)
    return deck


def kit_rules():
    with open(os.path.join(PDK_ROOT, KIT, make_tech.RULE_DECK)) as handle:
        return json.load(handle)["drc_rules"]


def test_committed_file_is_current(tmp_path):
    output = tmp_path / "tech.py"
    assert make_tech.main(["--pdk-root", PDK_ROOT, "--output", str(output)]) == 0
    committed = os.path.join(os.path.dirname(make_tech.__file__), "dp12t_lclayout.py")
    print("make_tech: comparing a fresh technology file with the committed one")
    assert output.read_text() == open(committed).read()


def test_missing_rule_stops(tmp_path, capsys):
    rules = kit_rules()
    del rules["Cnt_f"]
    fake_kit(tmp_path, rules)
    assert make_tech.main(["--pdk-root", str(tmp_path), "--output", str(tmp_path / "t.py")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "lacks Cnt_f" in message
    assert not (tmp_path / "t.py").exists()


def test_unknown_kit_stops(tmp_path, capsys):
    assert make_tech.main(["--kit", "nokit", "--pdk-root", PDK_ROOT, "--output", str(tmp_path / "t.py")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "kit 'nokit' is not supported" in message


def test_kit_not_installed_stops(tmp_path, capsys):
    assert make_tech.main(["--pdk-root", str(tmp_path), "--output", str(tmp_path / "t.py")]) == 1
    assert "is not installed" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{\"drc_rules\": {\"Act_a\": 0.15,", "[]", ""])
def test_unreadable_deck_stops(tmp_path, capsys, text):
    fake_kit(tmp_path, text)
    assert make_tech.main(["--pdk-root", str(tmp_path), "--output", str(tmp_path / "t.py")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "cannot read the rule deck" in message


def test_rule_that_is_no_number_stops(tmp_path, capsys):
    rules = kit_rules()
    rules["M1_b"] = "No value"
    fake_kit(tmp_path, rules)
    assert make_tech.main(["--pdk-root", str(tmp_path), "--output", str(tmp_path / "t.py")]) == 1
    assert "M1_b" in capsys.readouterr().err


def test_rule_value_reaches_the_file(tmp_path):
    rules = kit_rules()
    rules["M1_b"] = 0.185
    fake_kit(tmp_path, rules)
    output = tmp_path / "t.py"
    assert make_tech.main(["--pdk-root", str(tmp_path), "--output", str(output)]) == 0
    assert "(l_metal1, l_metal1): 185," in output.read_text()
