"""Inversion targets of every sized device, read by the sizing report."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Target:
    path: str          # instance inside meerkat_opamp, as in the netlist
    kind: str          # "nmos" or "pmos"
    role: str
    gm_id: float       # target inversion level (1/V)
    current: float     # design current in fast mode (A), at the common mode where the device conducts
    slow_ratio: float  # slow-mode current over fast-mode current


TARGETS = [
    # bias
    Target("xbias.xmr0", "nmos", "root diode, IC about 5", 11, 5e-6, 1),
    Target("xbias.xmp0", "pmos", "scaled root and tail gate", 10, 1e-6, 1),
    Target("xbias.xmn1", "nmos", "VBNS diode", 11, 16e-6, 0.1),
    Target("xbias.xms1", "pmos", "VBPS diode, top-source density", 13, 16e-6, 0.1),
    Target("xbias.xmw1", "pmos", "switch reference, upper drop", 20, 1e-6, 1),
    Target("xbias.xmw2", "pmos", "switch reference, lower drop", 20, 1e-6, 1),
    Target("xbias.xmc0", "pmos", "VCP diode, cascode density", 18, 2e-6, 1),
    Target("xbias.xmd1", "nmos", "VCN diode, cascode density", 18, 2e-6, 1),
    Target("xbias.xma0", "pmos", "VABP stack, output replica", 12, 10e-6, 0.1),
    Target("xbias.xma3", "pmos", "VABP stack, control replica", 10, 10e-6, 0.1),
    Target("xbias.xmb0", "nmos", "VABN stack, output replica", 12, 10e-6, 0.1),
    Target("xbias.xmb3", "nmos", "VABN stack, control replica", 10, 10e-6, 0.1),
    # input
    Target("xin.xm0", "pmos", "tail", 10, 40e-6, 0.1),
    Target("xin.xm1", "pmos", "p pair", 22, 20e-6, 0.1),
    Target("xin.xm2", "pmos", "p pair", 22, 20e-6, 0.1),
    Target("xin.xm3", "pmos", "current switch", 18, 40e-6, 0.1),
    Target("xin.xm4", "nmos", "switch mirror diode", 12, 40e-6, 0.1),
    Target("xin.xm7", "nmos", "n pair", 20, 20e-6, 0.1),
    Target("xin.xm8", "nmos", "n pair", 20, 20e-6, 0.1),
    Target("xin.xm9", "pmos", "adder diode", 12, 40e-6, 0.1),
    # summing
    Target("xsum.xm0", "pmos", "top source, IC about 3", 13, 20e-6, 0.1),
    Target("xsum.xm1", "pmos", "top source, IC about 3", 13, 20e-6, 0.1),
    Target("xsum.xm2", "pmos", "top cascode, IC below 1", 18, 20e-6, 0.1),
    Target("xsum.xm3", "pmos", "top cascode, IC below 1", 18, 20e-6, 0.1),
    Target("xsum.xm4", "pmos", "floating source", 10, 10e-6, 0.1),
    Target("xsum.xm5", "nmos", "floating source", 10, 10e-6, 0.1),
    Target("xsum.xm6", "nmos", "bottom cascode", 18, 20e-6, 0.1),
    Target("xsum.xm7", "nmos", "bottom cascode", 18, 20e-6, 0.1),
    Target("xsum.xm8", "nmos", "bottom mirror", 12, 40e-6, 0.1),
    Target("xsum.xm9", "nmos", "bottom mirror", 12, 40e-6, 0.1),
    # output
    Target("xout.xm0", "pmos", "class-AB control", 10, 10e-6, 0.1),
    Target("xout.xm1", "nmos", "class-AB control", 10, 10e-6, 0.1),
    Target("xout.xm2", "pmos", "output, IC about 3", 12, 300e-6, 0.05),
    Target("xout.xm3", "nmos", "output, IC about 3", 12, 300e-6, 0.05),
]

# Sources and cascodes whose saturation margin is printed at the extreme corners
STACK = ["xin.xm0", "xsum.xm0", "xsum.xm1", "xsum.xm2", "xsum.xm3", "xsum.xm6", "xsum.xm7",
         "xsum.xm8", "xsum.xm9", "xin.xm5", "xbias.xma4", "xbias.xmb4"]
