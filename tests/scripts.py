import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_script(path, name=None):
    """A project script that is no package module (a post script, a sizing script), loaded by its path."""
    path = Path(path)
    spec = importlib.util.spec_from_file_location(name or path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
