* noise_resistor: thermal noise of a lone kit rppd and rhigh in .noise, against 4kTR

* Each resistor is fed by a current source, so the transfer from the source to its node is the
* resistor's own impedance and no other device adds noise. A plain SPICE resistor of the same
* order is the reference for the analysis itself.

* RPPD, 100 SQUARES
iin_rppd 0 rppd_node dc 0 ac 1
xrppd rppd_node 0 0 rppd w=0.5e-6 l=50e-6 b=0

* RHIGH, 40 SQUARES
iin_rhigh 0 rhigh_node dc 0 ac 1
xrhigh rhigh_node 0 0 rhigh w=0.5e-6 l=20e-6 b=0

* PLAIN RESISTOR
iin_plain 0 plain_node dc 0 ac 1
rplain plain_node 0 30k

* KLU breaks .noise, so the sparse solver is asked for
.options sparse

.control
set num_threads=1
let boltzmann = 1.380649e-23
* run at typical only, whose temperature this is
let kelvin = 27 + 273.15

foreach device rppd rhigh plain
  op
  noise v({$device}_node) iin_{$device} dec 5 1k 100k
  setplot previous
  let z = onoise_spectrum/inoise_spectrum
  let ratio = onoise_spectrum^2/(4*boltzmann*kelvin*z)
  let z_mean = mean(z)
  let ratio_low = vecmin(ratio)
  let ratio_high = vecmax(ratio)
  echo "{$device}_ohm = $&z_mean"
  echo "{$device}_noise_ratio = $&ratio_low"
  echo "{$device}_noise_ratio = $&ratio_high"
  setplot const
end
.endc
.end
