"""hopjit comparator noise estimate"""

import math
import pathlib
import re
import sys
import warnings

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb import comparators  # noqa: E402

BOLTZMANN = 1.380649e-23

# Threshold of a device: the gate voltage at which it carries 100 nA x W/L with its drain at the far rail
THRESHOLD_CURRENT = 100e-9

# Noise slower than the model's record of 2^23 cycles at 100 MHz is an offset to it, not noise.
RECORD_CYCLES = 2**23
NOISE_TOP_HZ = 1e11
POINTS_PER_DECADE = 20

# Kit resistor of the noise check, against 4kTR
RESISTOR = "rppd w=1u l=4u b=0"
RESISTOR_SENSE = 1e-3
RESISTOR_HZ = 1e6
RESISTOR_TOLERANCE = 0.1

# A current below this at a bias point means the bias went wrong.
LEAST_CURRENT = 1e-7

# Skew and charge steps of the comparator's sensitivities, taken each way from zero. At tt, 0.05 fC on
# an output moves the decision about as far as 1 ps of skew.
SKEW_STEP = 1e-12
CHARGE_STEP = 5e-17

EDGE_FIGURES = ("vtntail", "vtplatch", "ttailon", "tlatchon", "leafslope", "leafin", "leafout", "tailmidgate", "tailmidcross",
                "tailmiddrain", "splitlate", "splitearly", "splitdrained", "splitfed")
BIAS_FIGURES = ("leafcurrent", "resistorout", "resistorin")
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")

# Method of the figure, printed and saved with it
METHOD = (
    "Estimate from .noise on one edge at zero skew. Each leaf's drain-current noise is integrated up to "
    "1/(2T), T being the tail threshold over the leaf's slope, and divided by the leaf's current. The noise "
    "of the tail and latch nMOS is integrated from the tail threshold until the latch pMOS turn on, and "
    "given as the skew that splits the outputs as far."
)


class NoiseError(RuntimeError):
    pass


def record_hz(clocks_text):
    """Lowest noise frequency, one over the model's record."""
    match = re.search(r"(?m)^\.param\s+period_ns\s*=\s*([-\d.eE+]+)", clocks_text)
    if not match:
        raise NoiseError("tb/clocks.inc holds no period_ns")
    return 1 / (RECORD_CYCLES * float(match.group(1)) * 1e-9)


def header_temperature(header):
    match = re.search(r"(?im)^\.temp\s+([-\d.eE+]+)", header)
    if not match:
        raise NoiseError("the header holds no .temp line")
    return float(match.group(1))


def device(netlist, cell, model, gate, ends):
    """w, l and ng of the one device of a cell with this model, gate, drain and source."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", netlist)
    if not match:
        raise NoiseError(f"the netlist holds no subcircuit {cell}")
    found = []
    for line in re.sub(r"\n\+", " ", match.group(0)).splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or words[5].lower() != model:
            continue
        if words[2] == gate and {words[1], words[3]} == set(ends):
            found.append(dict(word.split("=", 1) for word in words[6:] if "=" in word))
    if len(found) != 1:
        raise NoiseError(f"{cell} holds {len(found)} {model} devices with gate {gate} between {' and '.join(ends)}, one expected")
    sizes = {key: found[0][key] for key in ("w", "l", "ng") if key in found[0]}
    if "w" not in sizes or "l" not in sizes:
        raise NoiseError(f"the {model} device of {cell} with gate {gate} has no w or l")
    return sizes


def sizes_of(netlist):
    """The reference side's tail, the latch nMOS above it and its latch pMOS."""
    return {
        "tail": device(netlist, "hopjit_tcmp", "sg13_lv_nmos", "clkr", ("tailr", "vss")),
        "cascode": device(netlist, "hopjit_tcmp", "sg13_lv_nmos", "outs", ("outr", "tailr")),
        "latch": device(netlist, "hopjit_tcmp", "sg13_lv_pmos", "outs", ("outr", "vddc")),
    }


def length(text):
    """A SPICE length such as 0.26u, in metres."""
    match = re.fullmatch(r"([-\d.eE+]+)(u|n)?", text.strip().lower())
    if not match:
        raise NoiseError(f"length {text!r} can't be read")
    return float(match.group(1)) * {"u": 1e-6, "n": 1e-9, None: 1.0}[match.group(2)]


def threshold_current(sizes):
    return THRESHOLD_CURRENT * length(sizes["w"]) / length(sizes["l"])


def instance(name, nodes, model, sizes):
    return f"{name} {nodes} {model} " + " ".join(f"{key}={value}" for key, value in sizes.items())


def step_circuit(root=ROOT):
    """The step bench's circuit, without its control block."""
    parts = re.split(r"(?mi)^\.control\s*$", comparators.step_body(root), maxsplit=1)
    if len(parts) != 2:
        raise NoiseError("tb/step.sp has no .control block")
    return parts[0]


def edge_deck(header, netlist_path, sizes):
    """Thresholds, then one edge of the step bench's circuit at zero skew, read where each stage takes over."""
    tail, latch = sizes["tail"], sizes["latch"]
    return f"""hopjit comparator noise, edges
{comparators.without_klu(header)}.include {netlist_path}
{step_circuit()}
* threshold devices sized as the tail and the latch pMOS
{instance("xthtail", "thtaild thtailg 0 0", "sg13_lv_nmos", tail)}
vthtaild thtaild 0 {{vdd}}
vthtailg thtailg 0 0
{instance("xthlatch", "thlatchd thlatchg vdda vdda", "sg13_lv_pmos", latch)}
vthlatchd thlatchd 0 0
vthlatchg thlatchg 0 {{vdd}}

* test charge drawn from the reference side's output
* ngspice names the instance's inner node xcmp.outr when it flattens the deck, so a source here reaches it.
iinject xcmp.outr 0 pwl(0 0 1n 0)

.control
set num_threads=1

* find the thresholds
* Vectors do not survive a new analysis, so each result is carried in a variable.
dc vthtailg 0 1.5 1m
let drain = -i(vthtaild)
meas dc tailthreshold when drain={threshold_current(tail):.6e}
set vtntail = $&tailthreshold
dc vthlatchg 1.5 0 -1m
meas dc latchthreshold when i(vthlatchd)={threshold_current(latch):.6e}
let vtplatch = v(vdda)[0] - latchthreshold
set vtplatch = $&vtplatch

* one edge of both clocks at zero skew
tran 1p 3n 0 10p
let pmoson = v(vdda)[0] - $vtplatch
let outmean = (v(xcmp.outr) + v(xcmp.outs)) / 2
let clkrslope = deriv(v(clkr))

* the tail turns on, then the latch pMOS
meas tran ttailon when v(clkr)=$vtntail rise=1
meas tran tlatchon when outmean=$&pmoson fall=1
set ttailon = $&ttailon
set tlatchon = $&tlatchon

* the leaf where the tail turns on
meas tran leafslope find clkrslope at=$&ttailon
meas tran leafin find v(rootr) at=$&ttailon
meas tran leafout find v(clkr) at=$&ttailon

* the tail and its latch nMOS halfway between
let ttailmid = (ttailon + tlatchon) / 2
meas tran tailmidgate find v(clkr) at=$&ttailmid
meas tran tailmidcross find v(xcmp.outs) at=$&ttailmid
meas tran tailmiddrain find v(xcmp.outr) at=$&ttailmid

* the outputs' split where the latch pMOS turn on, with the sampling edge late, then early
let edges = @vclks[pwl]
let edges[2] = edges[2] + {SKEW_STEP}
let edges[4] = edges[4] + {SKEW_STEP}
alter @vclks[pwl] = edges
tran 1p 3n 0 10p
let split = v(xcmp.outs) - v(xcmp.outr)
meas tran splitlate find split at=$tlatchon
let edges = @vclks[pwl]
let edges[2] = edges[2] - {2 * SKEW_STEP}
let edges[4] = edges[4] - {2 * SKEW_STEP}
alter @vclks[pwl] = edges
tran 1p 3n 0 10p
let split = v(xcmp.outs) - v(xcmp.outr)
meas tran splitearly find split at=$tlatchon

* the same at zero skew with a test charge drawn from the output over the window, then fed in
let edges = @vclks[pwl]
let edges[2] = edges[2] + {SKEW_STEP}
let edges[4] = edges[4] + {SKEW_STEP}
alter @vclks[pwl] = edges
let injection = vector(10) * 0
let injection[2] = $ttailon
let injection[4] = $ttailon + 1e-12
let injection[5] = {CHARGE_STEP} / ($tlatchon - $ttailon)
let injection[6] = $tlatchon - 1e-12
let injection[7] = injection[5]
let injection[8] = $tlatchon
alter @iinject[pwl] = injection
tran 1p 3n 0 10p
let split = v(xcmp.outs) - v(xcmp.outr)
meas tran splitdrained find split at=$tlatchon
let injection = @iinject[pwl]
let injection[5] = -injection[5]
let injection[7] = -injection[7]
alter @iinject[pwl] = injection
tran 1p 3n 0 10p
let split = v(xcmp.outs) - v(xcmp.outr)
meas tran splitfed find split at=$tlatchon
echo "vtntail = $vtntail"
echo "vtplatch = $vtplatch"
.endc
.end
"""


def tail_circuit(name, edges, sizes):
    """A tail under its latch nMOS with the edge run's gate voltages, its drain held by a sensed source."""
    return "\n".join([
        f"v{name}gate {name}gate 0 dc {edges[name + 'gate']:.6e} ac 1",
        f"v{name}cross {name}cross 0 dc {edges[name + 'cross']:.6e}",
        instance(f"x{name}", f"{name}source {name}gate 0 0", "sg13_lv_nmos", sizes["tail"]),
        instance(f"x{name}cascode", f"{name}drain {name}cross {name}source 0", "sg13_lv_nmos", sizes["cascode"]),
        f"v{name}sense {name}drain {name}hold 0",
        f"v{name}hold {name}hold 0 {edges[name + 'drain']:.6e}",
        f"h{name} {name}noise 0 v{name}sense 1",
    ])


def bias_deck(header, netlist_path, sizes, edges, low_hz):
    """The leaf and the tail held at their bias points of the edge run, and a kit resistor, for .noise."""
    sweep = f"dec {POINTS_PER_DECADE} {low_hz:.6e} {NOISE_TOP_HZ:.6e}"
    return f"""hopjit comparator noise, bias
{comparators.without_klu(header)}.include {netlist_path}
.option num_threads=1
vdda vdda 0 {{vdd}}

* leaf where the tail turns on, its output held by a sensed source
vleafin leafin 0 dc {edges["leafin"]:.6e} ac 1
xleaf leafin leafout vdda 0 hopjit_leaf
vleafsense leafout leafhold 0
vleafhold leafhold 0 {edges["leafout"]:.6e}
hleaf leafnoise 0 vleafsense 1

* tail under its latch nMOS halfway through the integration, its drain held by a sensed source
{tail_circuit("tailmid", edges, sizes)}

* kit resistor fed by a noiseless current
vresistor resistorin 0 dc 0 ac 1
gresistor 0 resistorout resistorin 0 {RESISTOR_SENSE}
xresistor resistorout 0 0 {RESISTOR}

.control
op
let leafcurrent = i(vleafsense)
print leafcurrent

* the leaf's drain-current noise, as a voltage over 1 ohm
noise v(leafnoise) vleafin {sweep}
setplot noise1
wrdata leaf_noise.txt onoise_spectrum

* the same for the tail and its latch nMOS
noise v(tailmidnoise) vtailmidgate {sweep}
setplot noise3
wrdata tail_noise.txt onoise_spectrum

* resistor, whose gain gm R gives R
noise v(resistorout) vresistor lin 1 {RESISTOR_HZ:.6e} {RESISTOR_HZ:.6e}
setplot noise5
let resistorout = onoise_spectrum
let resistorin = inoise_spectrum
print resistorout resistorin
.endc
.end
"""


def read_figures(text, names, log):
    """The named 'name = number' lines of a log, each exactly once and finite."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name.lower(), []).append(value)
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise NoiseError(f"{log}: {len(values)} lines '{name} = number', one expected")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise NoiseError(f"{log}: {name} reads {values[0]!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise NoiseError(f"{log}: {name} reads {values[0]!r}")
    return figures


def windows(edges):
    """Leaf and comparator windows in seconds.

    The leaf's node has integrated its current for about the time that its slope takes to
    reach the tail threshold. The comparator integrates from then until its latch pMOS turn on.
    """
    if not edges["leafslope"] > 0:
        raise NoiseError(f"the leaf edge does not rise at the tail threshold: {edges['leafslope']:.3g} V/s")
    if not edges["tlatchon"] > edges["ttailon"]:
        raise NoiseError(f"the latch pMOS turn on at {edges['tlatchon'] * 1e12:.1f} ps, not after the tail at {edges['ttailon'] * 1e12:.1f} ps")
    return edges["vtntail"] / edges["leafslope"], edges["tlatchon"] - edges["ttailon"]


def sensitivity(plus, minus, step, what):
    """Outputs' split per unit of a step, from runs stepped each way; it must be positive."""
    found = (plus - minus) / (2 * step)
    if not found > 0:
        raise NoiseError(f"the outputs split by {plus:.4g} V and {minus:.4g} V with the {what} stepped each way: the comparator does not resolve it")
    return found


def read_spectrum(path):
    """Frequency and noise density columns of a wrdata file."""
    name = pathlib.Path(path).name
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{name}: noise spectrum can't be read ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise NoiseError(f"{name}: {data.shape[0]} rows of {data.shape[1]} columns, a spectrum expected")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{name}: the spectrum holds a negative, non-finite or unordered point")
    return frequency, density


def band_power(frequency, density, low, high):
    """Integral of density squared from low to high, interpolated on a log frequency axis."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)

    # allow for the six digits at which the deck writes its start frequency
    if not frequency[0] * (1 - 1e-5) <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum's {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    low = max(low, frequency[0])
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(np.log(points), np.log(frequency), density**2)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(points)))


def charge_noise(frequency, density, window, low):
    """rms charge of a drain-current noise density integrated over a window, up to its noise bandwidth 1/(2 window)."""
    if window <= 0:
        raise NoiseError(f"a noise window of {window * 1e12:.3g} ps is not positive")
    return window * math.sqrt(band_power(frequency, density, low, 1 / (2 * window)))


def leaf_noise(frequency, density, window, current, low):
    """rms time error of the leaf edge: charge error over its load, over its slope, which leaves the current."""
    if abs(current) < LEAST_CURRENT:
        raise NoiseError(f"a leaf current of {current:.3g} A is too small to carry the edge")
    return charge_noise(frequency, density, window, low) / abs(current)


def comparator_noise(frequency, density, window, per_charge, per_skew, low):
    """rms time error of the comparator: both outputs' charge noise over the window, as the skew that splits them as far."""
    if not per_charge > 0 or not per_skew > 0:
        raise NoiseError(f"split sensitivities of {per_charge:.3g} V/C and {per_skew:.3g} V/s can't turn a charge into a time")
    return math.sqrt(2) * charge_noise(frequency, density, window, low) * per_charge / per_skew


def combined(leaf, comparator):
    """Both leaves, the sampling one taken equal to the reference one at zero skew, and the comparator."""
    return math.sqrt(2 * leaf**2 + comparator**2)


def resistor_ratio(output_density, input_density, transconductance, temperature_c):
    """Noise power of the kit resistor over 4kTR, R read from the noise run's own gain gm R."""
    if not output_density > 0 or not input_density > 0:
        raise NoiseError(f"the kit resistor is silent: output density {output_density:.3g}, input density {input_density:.3g}")
    resistance = output_density / input_density / transconductance
    return output_density**2 / (4 * BOLTZMANN * (temperature_c + 273.15) * resistance)


def check_resistor(ratio):
    if not abs(ratio - 1) <= RESISTOR_TOLERANCE:
        raise NoiseError(f"the kit resistor's noise is {ratio:.3f} of 4kTR, outside 1 +- {RESISTOR_TOLERANCE}, so .noise can't be trusted")


def estimate(folder, header_path, netlist_path, progress=sys.stderr):
    """rms time noise of one comparator decision with its leaf buffers, in ps, and the resistor check."""
    folder = pathlib.Path(folder)
    header = pathlib.Path(header_path).read_text()
    if not header.endswith("\n"):
        header += "\n"
    sizes = sizes_of(pathlib.Path(netlist_path).read_text())
    low = record_hz((ROOT / "tb" / "clocks.inc").read_text())

    # thresholds and one edge at zero skew
    path = folder / "noise_edges.sp"
    path.write_text(edge_deck(header, netlist_path, sizes))
    edges = read_figures(comparators.run_ngspice(path, folder), EDGE_FIGURES, path.name)
    leaf_window, window = windows(edges)
    per_skew = sensitivity(edges["splitlate"], edges["splitearly"], SKEW_STEP, "skew")
    per_charge = sensitivity(edges["splitdrained"], edges["splitfed"], CHARGE_STEP, "charge on the reference output")
    print(f"noise edges: leaf window {leaf_window * 1e12:.1f} ps, integration {window * 1e12:.1f} ps, "
          f"leaf slope {edges['leafslope'] * 1e-9:.2f} mV/ps at the tail threshold of {edges['vtntail']:.3f} V, "
          f"outputs split {per_skew * 1e-9:.2f} mV a ps of skew and {per_charge * 1e-12:.0f} mV a fC", file=progress, flush=True)

    # .noise at the bias points of that edge
    path = folder / "noise_bias.sp"
    path.write_text(bias_deck(header, netlist_path, sizes, edges, low))
    bias = read_figures(comparators.run_ngspice(path, folder), BIAS_FIGURES, path.name)
    ratio = resistor_ratio(bias["resistorout"], bias["resistorin"], RESISTOR_SENSE, header_temperature(header))
    print(f"noise check: kit resistor at {ratio:.3f} of 4kTR", file=progress, flush=True)
    check_resistor(ratio)

    # time noise of each leaf and of the comparator
    leaf = leaf_noise(*read_spectrum(folder / "leaf_noise.txt"), leaf_window, bias["leafcurrent"], low)
    comparator = comparator_noise(*read_spectrum(folder / "tail_noise.txt"), window, per_charge, per_skew, low)
    print(f"noise estimate: leaf {leaf * 1e12:.3f} ps rms each, comparator {comparator * 1e12:.3f} ps rms", file=progress, flush=True)
    return {
        "noise_estimate_ps": combined(leaf, comparator) * 1e12,
        "noise_leaf_ps": leaf * 1e12,
        "noise_comparator_ps": comparator * 1e12,
        "resistor_noise_ratio": ratio,
    }
