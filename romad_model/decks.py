"""ngspice decks of the model bench: the block runs that give the parameters, and the stimuli it shares."""

import re
from pathlib import Path

from .spice import BenchError

INL_DECK = "benches/inl.sp"
# gm5, M6's current, Rz and Cc through stage 2's nets, which survive its extraction
STAGE2_DECK = "benches/stage2.sp"

TRIM_PINS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
LEAVES = ("romad_bias", "romad_core", "romad_stage2", "romad_pd", "romad_fb")

# The operating point is solved at the default tolerance and the transient after its second time
# point at reltol 1e-6, as in the inl bench: ngspice applies an option to the task of the .tran line,
# which run starts and resume continues, and not to the task that a tran command makes.
TIGHT_RUN = """stop after 2
run
option reltol=1e-6
resume
"""

# time from the pd release at 100 ns to vout within 160 uV of its final value
WAKE_MEASURE = """meas tran final avg v(vout) from=2.8u to=3u
let err = abs(v(vout) - final)
meas tran t_out when err=160u fall=last from=100n to=3u
let wake_ns = (t_out - 100n)*1e9
echo "wake_ns = $&wake_ns"
"""

# the settle bench's stimulus: 0.8 V output steps at 0.5 us and 2.5 us through 2 kohm
SETTLE_INPUT = "pwl(0 0.25 500n 0.25 505n 0.65 2500n 0.65 2505n 0.25)"
SETTLE_MEASURE = """
meas tran final_rise avg v(vout) from=2.3u to=2.5u
meas tran final_fall avg v(vout) from=4.3u to=4.5u
let err = abs(v(vout) - final_rise)
meas tran t_rise when err=160u fall=last from=0.5u to=2.5u
let err = abs(v(vout) - final_fall)
meas tran t_fall when err=160u fall=last from=2.5u to=4.5u
let settle_rise = (t_rise - 500n)*1e9
let settle_fall = (t_fall - 2500n)*1e9
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
linearize v(vout)
wrdata {name}.txt v(vout)
"""


def _head(title, header, netlist, cells):
    lines = [f"* romad model bench: {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{cell}"' for cell in cells]
    return "\n".join(lines) + "\n"



def _trim_sources():
    return "".join(f"V{pin} {pin} 0 0\n" for pin in TRIM_PINS)


def missing_leaves(netlist):
    """The leaves that a netlist does not define."""
    try:
        text = Path(netlist).read_text().lower()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    return [leaf for leaf in LEAVES if not re.search(rf"^\.subckt\s+{leaf}\s", text, re.M)]


def transistor_head(header, netlist, cells):
    """The kit, the core and every other cell, up to romad."""
    return _head("transistors", header, netlist, cells)


def model_head(header, netlist, card):
    """A romad made of the fitted card at the place of romad_amp and the leaves' divider."""
    pins = " ".join(TRIM_PINS)
    return (f'* romad model bench: model\n.include "{header}"\n.include "{netlist}"\n.include "{card}"\n'
            f".subckt romad vdd vss vin vout pd {pins}\nXamp vdd vss vin inn vout pd {pins} romad_fit\n"
            f"Xfb vout inn vss romad_fb\n.ends romad\n")


def _dut(head):
    return head + f"Xdut vdd 0 vin vout pd {' '.join(TRIM_PINS)} romad\n"


def transistors(header, netlist, cells):
    """romad at gain 2 on vin and vout, for the stimuli that the model shares."""
    return _dut(transistor_head(header, netlist, cells))


def model(header, netlist, card):
    """The same, with the model in romad."""
    return _dut(model_head(header, netlist, card))


def bench_deck(path, head):
    """A deck of benches/ on another circuit: its title and .include lines give way to head, the rest is kept."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the bench deck {path}: {error.strerror}") from None
    body = [line for line in lines[1:] if not line.lstrip().lower().startswith(".include")]
    if not any(line.strip() for line in body):
        raise BenchError(f"the bench deck {path} holds nothing after its title")
    return head + "\n".join(body) + "\n"


def open_loop(header, netlist, cells, vin=0.45):
    """romad_amp with the divider and 4 pF on out; inn is held at AC ground through a 1 GH choke and 1 F."""
    return _head("open-loop AC at mid-scale", header, netlist, cells) + f"""
Vdd vdd 0 {{vdd}}
Vin inp 0 dc {vin} ac 1
Vpd pd 0 0
{_trim_sources()}Xamp vdd 0 inp ina out pd {' '.join(TRIM_PINS)} romad_amp
Xfb out inn 0 romad_fb
Lopen ina inn 1e9
Copen ina ground 1
Vground ground 0 dc 0 ac 0
Cs out 0 4p

.control
save v(out) v(inn) i(vdd) i(vground)
op
let iq = -i(vdd)
echo "iq = $&iq"
let vout_mid = v(out)
echo "vout_mid = $&vout_mid"
ac dec 20 1 1g
let are = real(v(out))
let aim = imag(v(out))
wrdata open_loop.txt are aim

* input capacitance at inn, from the current into the pin at 1 MHz with inp at AC ground
alter vin acmag=0
alter vground acmag=1
ac lin 1 1meg 1meg
let cin = abs(imag(i(vground)))/(2*pi*1e6)
echo "cin = $&cin"
.endc
.end
"""


def _held(staircase):
    return f".option method=gear\n.tran 10n {staircase.stop:.9g}\n"


def _release():
    return "Vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)\nRpd pd_src pd 1k\n"


def code_bits(code):
    """Levels 0 or 1 of trim5 (the sign) to trim0 for a signed code of -31 to 31."""
    if not -31 <= code <= 31:
        raise BenchError(f"trim code {code} is outside -31 to 31")
    return [int(code > 0)] + [(abs(code) >> bit) & 1 for bit in range(4, -1, -1)]


def closed_loop(header, netlist, cells, vdd, holds, staircase):
    """romad at gain 2 after a pd release, vin and the trim code stepped and held: vout and o1 written."""
    vin = staircase.pwl(level for level, _ in holds)
    bits = [code_bits(code) for _, code in holds]
    pins = "".join(f"V{pin} {pin} 0 {staircase.pwl(vdd * code[index] for code in bits)}\n" for index, pin in enumerate(TRIM_PINS))
    return _head("closed-loop levels and trim", header, netlist, cells) + f"""{_held(staircase)}
Vdd vdd 0 {{vdd}}
Vin vin 0 {vin}
{_release()}{pins}Xdut vdd 0 vin vout pd {' '.join(TRIM_PINS)} romad
Cs vout 0 4p

.control
save v(vout) v(xdut.xamp.o1)
{TIGHT_RUN}wrdata closed_loop.txt v(vout) v(xdut.xamp.o1)
.endc
.end
"""


def output_level(header, netlist, cells, shifts, staircase):
    """romad_amp with its divider, inp at mid-scale and a source between the divider and inn that steps out
    over its range after a pd release: the input difference against the output level at a fixed input level."""
    return _head("gain against output level", header, netlist, cells) + f"""{_held(staircase)}
Vdd vdd 0 {{vdd}}
Vin inp 0 dc 0.45
{_release()}{_trim_sources()}Xamp vdd 0 inp ina out pd {' '.join(TRIM_PINS)} romad_amp
Xfb out inn 0 romad_fb
Vshift ina inn {staircase.pwl(shifts)}
Cs out 0 4p

.control
save v(inp) v(ina) v(out)
{TIGHT_RUN}let vid = v(inp) - v(ina)
wrdata output_level.txt vid v(out)
.endc
.end
"""


def first_stage(header, netlist, cells, holds, staircase):
    """The core with its bias after a pd release, o1 held by a source and inp and inn stepped about a common
    level: the current into o1 at each hold of (common level, inp - inn, o1)."""
    common = staircase.pwl(level for level, _, _ in holds)
    difference = staircase.pwl(value for _, value, _ in holds)
    o1 = staircase.pwl(value for _, _, value in holds)
    return _head("first-stage transconductance", header, netlist, cells) + f"""{_held(staircase)}
Vdd vdd 0 {{vdd}}
Vpd pd 0 pwl(0 {{vdd}} 0.5u {{vdd}} 0.501u 0)
Vpdb pdb 0 pwl(0 0 0.5u 0 0.501u {{vdd}})
{_trim_sources()}Xbias vdd 0 pd pdb vbp vbn romad_bias
Xcore vdd 0 inp inn vbp vbn x o1 {' '.join(TRIM_PINS)} romad_core
Vcm cm 0 {common}
Vdiff inp cm {difference}
Vneg inn cm dc 0
Vo1 o1 0 {o1}

.control
save i(vo1)
{TIGHT_RUN}wrdata first_stage.txt i(vo1)
.endc
.end
"""


def step(header, netlist, cells):
    """romad at gain 2, a 0.4 V input step each way with 1 ns edges and no source resistance: the slew."""
    return _head("large step", header, netlist, cells) + f"""
.option reltol=1e-5 method=gear
Vdd vdd 0 {{vdd}}
Vin vin 0 pwl(0 0.25 100n 0.25 101n 0.65 1100n 0.65 1101n 0.25)
Vpd pd 0 0
{_trim_sources()}Xdut vdd 0 vin vout pd {' '.join(TRIM_PINS)} romad
Cs vout 0 4p

.control
save v(vout)
tran 0.1n 2.1u 0 0.5n
meas tran high avg v(vout) from=0.9u to=1.1u
meas tran low avg v(vout) from=1.9u to=2.1u
let v30 = low + 0.3*(high - low)
let v70 = low + 0.7*(high - low)
meas tran r30 when v(vout)=v30 rise=1 from=100n
meas tran r70 when v(vout)=v70 rise=1 from=100n
meas tran f70 when v(vout)=v70 fall=1 from=1.1u
meas tran f30 when v(vout)=v30 fall=1 from=1.1u
let slew_rise = 0.4*(high - low)/(r70 - r30)
let slew_fall = 0.4*(high - low)/(f30 - f70)
echo "slew_rise = $&slew_rise"
echo "slew_fall = $&slew_fall"
.endc
.end
"""


def wake(circuit, bias=False):
    """pd released at 100 ns with the bias at zero; on the transistors also the bias current on Rs and the release."""
    probes = ""
    if bias:
        probes = """save v(xdut.xamp.xbias.rs) v(xdut.xamp.xpd.hold)
"""
    text = circuit + f"""
.option reltol=1e-5 method=gear
Vdd vdd 0 {{vdd}}
Vin vin_src 0 0.45
Rin vin_src vin 2k
Vpd pd_src 0 pwl(0 {{vdd}} 100n {{vdd}} 101n 0)
Rpd pd_src pd 1k
{_trim_sources()}Cs vout 0 4p

.control
save v(vout)
{probes}tran 0.1n 3u 0 0.5n
"""
    if bias:
        text += """let vdd_half = @vdd[dc]/2
meas tran t_hold when v(xdut.xamp.xpd.hold)=$&vdd_half fall=1 from=100n
let release = t_hold - 100n
echo "release = $&release"
meas tran rs_final avg v(xdut.xamp.xbias.rs) from=2.8u to=3u
let rs63 = 0.632*rs_final
meas tran t63 when v(xdut.xamp.xbias.rs)=rs63 rise=1 from=100n
let tau_wake = t63 - 100n
echo "tau_wake = $&tau_wake"
"""
    return text + WAKE_MEASURE + ".endc\n.end\n"


def settle(circuit, name):
    """The settle bench's stimulus and load, on either circuit."""
    return circuit + f"""
.option reltol=1e-5 method=gear
Vdd vdd 0 {{vdd}}
Vin vin_src 0 {SETTLE_INPUT}
Rin vin_src vin 2k
Vpd pd 0 0
{_trim_sources()}Cs vout 0 4p

.control
save v(vout)
tran 0.1n 4.5u 0 0.5n
{SETTLE_MEASURE.format(name=name)}.endc
.end
"""


def sine(circuit, name, periods):
    """The distortion record: a 10 kHz sine over the whole output range at gain 2 into 4 pF, one period
    to settle and then a whole number of periods on a 50 ns grid.

    The tolerances are tighter than the other decks', so that the simulator's own error stays far
    below the distortion: through an ideal gain of 2 the record reads a THD of -220 dB, and on the
    transistors THD and SFDR moved by under 0.01 dB from reltol 1e-5 to 1e-7 and from a 50 ns to a
    20 ns step."""
    stop = (periods + 1) * 100
    return circuit + f"""
.option reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear
Vdd vdd 0 {{vdd}}
Vin vin_src 0 sin(0.45 0.2 10k)
Rin vin_src vin 2k
Vpd pd 0 0
{_trim_sources()}Cs vout 0 4p

.control
save v(vout)
tran 50n {stop}u 100u 50n
linearize v(vout)
wrdata {name}.txt v(vout)
.endc
.end
"""
