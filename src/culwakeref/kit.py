"""SG13G2 facts read from $PDK_ROOT at run time; nothing of the kit is copied into the repository."""
import os
import shutil
from pathlib import Path

from culwakeref.errors import InputError

KIT_NAME = "ihp-sg13g2"


def check_kit_name(kit: str) -> None:
    if kit != KIT_NAME:
        raise InputError(f"kit {kit!r} is not supported: only {KIT_NAME} is")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise InputError("PDK_ROOT is not set: the kit ihp-sg13g2 is read from $PDK_ROOT")
    kit_dir = Path(root) / KIT_NAME
    if not kit_dir.is_dir():
        raise InputError(f"PDK_ROOT={root} holds no {KIT_NAME} folder")
    return Path(root)


def klayout_path() -> Path:
    """KLAYOUT_PATH for the kit's SG13_dev PCells and the technology sg13g2."""
    path = pdk_root() / KIT_NAME / "libs.tech" / "klayout"
    if not path.is_dir():
        raise InputError(f"{path} is missing: the kit's KLayout technology is needed for the PCells")
    return path


def tool(name: str) -> str:
    """The path of a command-line tool; a missing tool is an error that names it."""
    found = shutil.which(name)
    if not found:
        raise InputError(f"{name} is not on PATH: it is needed for this step")
    return found
