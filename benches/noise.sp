* Veetra noise bench: noise figure and noise parameters at 2.44 GHz from .noise, source at 290 K

.include ../spice/lna.spice
.include ../spice/lna_xfmr.spice
.include iref_source.spice
.include common.spice
.include pins.spice

Ven en_drive 0 {vddd}
Vfc fc_drive 0 0

* The source resistor is noiseless here: its noise is added at 290 K in the
* measurement, whatever the corner's temperature. Lsource and Csource give the
* source its reactance for the noise parameters. At 50 + j0 both inductors are
* zero, an exact short, and Lshort also keeps rfin's DC path while Csource is
* in use.
Vsource emf 0 dc 0 ac 1
Rsource emf source 50 noisy=0
Lsource source series 0
Csource series rfin 1f
Lshort series rfin 0
xdut rfin out en fc iref vdda 0 lna
Cload out 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 51 2.2e9 2.7e9
wrdata noise_ac.txt v(emf) v(out)
noise v(out) Vsource lin 51 2.2e9 2.7e9 1
setplot noise1
wrdata noise_devices.txt all
wrdata noise.txt onoise_spectrum

* Source impedances for the noise parameters, around 50 ohm and the optimum
setplot const
compose resistances values 20 20 20 30 30 30 50 50 50 50 70 70 70 100 100 100
* A bare minus sign after a number subtracts, so the negative values are in parentheses
compose reactances values (-20) 40 90 (-60) 10 60 (-30) 0 45 100 (-50) 20 70 (-60) 30 100
let count = length(resistances)
let omega = 2 * pi * 2.44e9
let emf_points = j(vector(count))
let source_points = j(vector(count))
let rfin_points = j(vector(count))
let out_points = j(vector(count))
let noise_points = vector(count)

* The results go into const by index, since every analysis opens a new plot
let point = 0
while point < count
  let resistance = resistances[point]
  let reactance = reactances[point]
  let inductance = 0
  let capacitance = 1e-15
  let shunt = 0
  if reactance > 0
    let inductance = reactance / omega
  end
  if reactance < 0
    let capacitance = -1 / (omega * reactance)
    let shunt = 1
  end
  alter rsource = $&resistance
  alter lsource = $&inductance
  alter csource = $&capacitance
  alter lshort = $&shunt
  ac lin 1 2.44e9 2.44e9
  let const.emf_points[point] = v(emf)
  let const.source_points[point] = v(source)
  let const.rfin_points[point] = v(rfin)
  let const.out_points[point] = v(out)
  noise v(out) Vsource lin 1 2.44e9 2.44e9
  let const.noise_points[point] = onoise_spectrum
  let point = point + 1
end

setplot new
let frequency = 2.44e9 + 0 * const.resistances
let rsource = const.resistances
let emf = const.emf_points
let source = const.source_points
let rfin = const.rfin_points
let out = const.out_points
let onoise = const.noise_points
setscale frequency
wrdata noise_sources.txt rsource emf source rfin out onoise
.endc
.end
