"""Inversion targets of every sized device, read by the sizing report."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Target:
    path: str          # instance inside meerkat_opamp, as in the netlist
    kind: str          # "nmos" or "pmos"
    role: str
    gm_id: float       # target inversion level (1/V)
    current: float     # design current in fast mode (A), at the common mode where the device conducts
    slow_ratio: float  # slow-mode current over fast-mode current, 0 where the device is parked


TARGETS = [
    # bias
    Target("xbias.xmr0", "nmos", "root diode, IC about 5", 11, 5e-6, 1),
    Target("xbias.xmp0", "pmos", "scaled root, tail density", 7, 1e-6, 0.1),
    Target("xbias.xmn1", "nmos", "VBNS diode", 10, 16e-6, 0.1),
    Target("xbias.xms1", "pmos", "VBPS diode, top-source density", 12, 16e-6, 0.1),
    Target("xbias.xmw1", "pmos", "switch reference, upper drop", 15, 1e-6, 1),
    Target("xbias.xmw2", "pmos", "switch reference, lower drop", 15, 1e-6, 1),
    Target("xbias.xmc0", "pmos", "VCP diode, cascode density", 14, 2e-6, 0.1),
    Target("xbias.xmd1", "nmos", "VCN diode, cascode density", 16, 2e-6, 0.1),
    Target("xbias.xma0", "pmos", "VABP stack, output replica", 10, 7.6e-6, 0.15),
    Target("xbias.xma3", "pmos", "VABP stack, control replica", 7, 11e-6, 0.1),
    Target("xbias.xmb0", "nmos", "VABN stack, output replica", 10, 5e-6, 0.2),
    Target("xbias.xmb3", "nmos", "VABN stack, narrow control replica", 5, 0.25e-6, 3),
    Target("xbias.xmb5", "nmos", "VABN stack, fast control replica", 9, 7e-6, 0),
    # input
    Target("xin.xm0", "pmos", "tail", 7, 40e-6, 0.1),
    Target("xin.xm1", "pmos", "p pair, IC about 1", 17, 20e-6, 0.1),
    Target("xin.xm2", "pmos", "p pair, IC about 1", 17, 20e-6, 0.1),
    Target("xin.xm3", "pmos", "current switch", 8, 40e-6, 0.1),
    Target("xin.xm4", "nmos", "switch mirror diode", 8.5, 40e-6, 0.1),
    Target("xin.xm7", "nmos", "n pair", 20, 20e-6, 0.1),
    Target("xin.xm8", "nmos", "n pair", 20, 20e-6, 0.1),
    Target("xin.xm9", "pmos", "adder diode, In/4", 9, 10e-6, 0.1),
    # summing
    Target("xsum.xm0", "pmos", "top source, IC about 3", 12, 20e-6, 0.1),
    Target("xsum.xm1", "pmos", "top source, IC about 3", 12, 20e-6, 0.1),
    Target("xsum.xm2", "pmos", "top cascode, IC about 1", 14, 20e-6, 0.1),
    Target("xsum.xm3", "pmos", "top cascode, IC about 1", 14, 20e-6, 0.1),
    Target("xsum.xm4", "pmos", "floating source", 7, 20e-6, 0.1),
    Target("xsum.xm6", "nmos", "bottom cascode", 15, 20e-6, 0.1),
    Target("xsum.xm7", "nmos", "bottom cascode", 15, 20e-6, 0.1),
    Target("xsum.xm8", "nmos", "bottom mirror", 12, 40e-6, 0.1),
    Target("xsum.xm9", "nmos", "bottom mirror", 12, 40e-6, 0.1),
    # output
    Target("xout.xm0", "pmos", "class-AB control", 7, 11e-6, 0.1),
    Target("xout.xm1", "nmos", "class-AB control, narrow", 5, 0.25e-6, 3),
    Target("xout.xm12", "nmos", "class-AB control, fast mode", 9, 7e-6, 0),
    Target("xout.xm2", "pmos", "output, active quarter", 12, 75e-6, 0.2),
    Target("xout.xm4", "pmos", "output, parked in slow mode", 12, 225e-6, 0),
    Target("xout.xm3", "nmos", "output, active quarter", 11, 75e-6, 0.2),
    Target("xout.xm7", "nmos", "output, parked in slow mode", 11, 225e-6, 0),
]

# Sources and cascodes whose saturation margin is printed at the extreme corners
STACK = ["xin.xm0", "xsum.xm0", "xsum.xm1", "xsum.xm2", "xsum.xm3", "xsum.xm6", "xsum.xm7",
         "xsum.xm8", "xsum.xm9", "xin.xm5", "xbias.xma4", "xbias.xmb4"]
