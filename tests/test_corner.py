import os
import re
import subprocess
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)

import corner  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    os.makedirs(tmp_path / "sky130A/libs.tech/combined")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def passive_files(text):
    """Names of the resistor and capacitor files that a header includes."""
    names = re.findall(r"^\.include \S+/(parameters_(?:res|cap)_\w+|res_\w+?__cap_\w+?(?:__lin)?)\.spice$",
                       text, re.MULTILINE)
    return sorted(names)


def expected(choice, kit_name):
    return sorted([f"parameters_res_{choice}", f"parameters_cap_{choice}",
                   f"res_{kit_name}__cap_{kit_name}", f"res_{kit_name}__cap_{kit_name}__lin"])


# OWN PASSIVES OF EACH CORNER
@pytest.mark.parametrize("name, choice, kit_name", [("tt", "nom", "typical"), ("ss", "high", "high"),
                                                     ("ff", "low", "low")])
def test_each_corner_keeps_its_own_passives(fake_kit, name, choice, kit_name):
    text = corner.header(name)
    assert passive_files(text) == expected(choice, kit_name)
    assert text.splitlines()[0] == f"* {name}"


# PASSIVES AGAINST THE TRANSISTORS
@pytest.mark.parametrize("name", ["ss", "ff", "tt"])
@pytest.mark.parametrize("choice, kit_name", [("nom", "typical"), ("high", "high"), ("low", "low")])
def test_the_passives_follow_the_choice_and_the_transistors_stay(fake_kit, name, choice, kit_name):
    text = corner.header(name, rescap=choice)
    assert passive_files(text) == expected(choice, kit_name)
    assert f"continuous/parameters_fet_{name}.spice" in text
    assert f"corners/{name}.spice" in text
    assert len(re.findall(r"parameters_fet_", text)) == 1


def test_ss_with_low_passives_against_ff_with_high(fake_kit):
    slow = corner.header("ss", rescap="low")
    fast = corner.header("ff", rescap="high")
    assert passive_files(slow) == expected("low", "low")
    assert passive_files(fast) == expected("high", "high")
    assert "parameters_fet_ss" in slow and "parameters_fet_ff" in fast
    assert slow.splitlines()[0] == "* ss transistors, low resistors and capacitors"


def test_supply_and_temperature_of_a_crossing(fake_kit):
    text = corner.header("ss", 1.71, -40, "high")
    assert ".temp -40" in text.splitlines()
    assert ".param vdd=1.71" in text.splitlines()
    default = corner.header("ff").splitlines()
    assert ".temp -40" in default and ".param vdd=1.89" in default


@pytest.mark.parametrize("choice", ["mid", "typical", "HIGH", ""])
def test_a_wrong_choice_fails(fake_kit, choice):
    with pytest.raises(ValueError):
        corner.header("ss", rescap=choice)


def test_a_wrong_corner_or_a_missing_kit_fails(fake_kit, monkeypatch):
    with pytest.raises(ValueError):
        corner.header("sf")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit / "nowhere"))
    with pytest.raises(FileNotFoundError):
        corner.header("tt")


# COMMAND LINE
def test_command_line_writes_the_chosen_passives(fake_kit, tmp_path):
    out = tmp_path / "corner.spice"
    subprocess.run([sys.executable, os.path.join(SCRIPTS, "corner.py"), "ff", str(out), "1.71", "105", "high"],
                   check=True)
    text = out.read_text()
    assert passive_files(text) == expected("high", "high")
    assert "parameters_fet_ff" in text and ".temp 105" in text


@pytest.mark.parametrize("arguments", [["ss", "OUT", "1.71", "105", "mid"], ["ss", "OUT", "1.71"],
                                       ["ss", "OUT", "1.71", "105", "low", "extra"]])
def test_command_line_refuses_a_wrong_call(fake_kit, tmp_path, arguments):
    out = tmp_path / "corner.spice"
    arguments = [str(out) if argument == "OUT" else argument for argument in arguments]
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "corner.py")] + arguments,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("arguments", [["bias", "ss", "1.71", "105", "mid"], ["bias", "ss", "1.71"],
                                       ["no_such_block", "tt"]])
def test_deck_script_refuses_a_wrong_call(tmp_path, arguments):
    environment = dict(os.environ, DECK_RUNS=str(tmp_path))
    result = subprocess.run(["sh", os.path.join(SCRIPTS, "deck.sh")] + arguments, capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert not list(tmp_path.glob("*/corner.spice"))


# THE KIT ITSELF
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
@pytest.mark.parametrize("choice", ["nom", "high", "low"])
def test_every_included_file_is_in_the_kit(name, choice):
    assert os.path.isdir(KIT), f"kit models not found under {KIT}"
    for path in re.findall(r"^\.include (\S+)$", corner.header(name, rescap=choice), re.MULTILINE):
        assert os.path.isfile(path), path
