from dataclasses import dataclass
from importlib import import_module

NAMES = ["mu_inv_1", "mu_xnor2_1", "mu_dlhq_1", "mu_mux4_1", "mu_tap", "mu_fill_1"]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float


def module(name):
    return import_module(f"muxlet.cells.{name}")


def all_modules():
    return [module(name) for name in NAMES]
