# ----------------------------------------------------------------------------
# test_char_layers.py    char/ never imports from views/
# ----------------------------------------------------------------------------

import ast
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
HIGHER = "views"


def imported(source, name):
    """Modules named by the import statements of one source file."""
    try:
        tree = ast.parse(source, name)
    except SyntaxError as error:
        raise AssertionError(f"{name}: cannot read the source ({error})") from None
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            module = node.module or ""
            # one dot stays in char, two or more reach the root
            if node.level == 1:
                module = f"char.{module}"
            found.append(module)
    return found


def upward(source, name):
    return [module for module in imported(source, name)
            if module == HIGHER or module.startswith(HIGHER + ".")]


# ----------------------------------------------------------------- check ---

@pytest.mark.parametrize("source", [
    "from views.liberty_file import Library\n",
    "from views import twostage\n",
    "import views.datasheet as sheet\n",
    "import json, views\n",
    "def load():\n    from views import liberty_file\n",
    "from ..views import datasheet\n",
])
def test_upward_import_is_found(source):
    assert upward(source, "case.py")


@pytest.mark.parametrize("source", [
    "from char import spice\n",
    "import viewsx\n",
    "from char.views_note import text\n",
    "text = 'from views import twostage'\n",
    "from .views import text\n",
])
def test_other_imports_pass(source):
    assert upward(source, "case.py") == []


def test_garbled_source_fails():
    with pytest.raises(AssertionError, match="cannot read"):
        upward("from views import (\n", "case.py")


# ------------------------------------------------------------------ tree ---

def test_char_imports_nothing_from_views():
    files = sorted((ROOT / "char").glob("*.py"))
    assert len(files) > 5
    found = {path.name: upward(path.read_text(), path.name) for path in files}
    assert {name: modules for name, modules in found.items() if modules} == {}
