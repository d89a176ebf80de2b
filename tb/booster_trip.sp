Booster comparator trip points
.param vstore=3.0

* The comparators are not cells of their own, so they are judged inside the booster with every
* pin held by a source. All four of a die are drawn with their real loads. A comparator decides
* from its own pins only, and the other devices just carry current between held pins.

* HELD PINS
Vstore VSTORE 0 {vstore}
Vgenp GENP 0 0
Vgenn GENN 0 0
Vtop CA4T VSTORE 0
Vtopb CB4T CA4T 0
Ven CA2B 0 0
Venb CB2B CA2B 0
Vcap GENP CA1T 0
Vcapb GENN CB1T 0
Vca2t CA2T 0 0
Vca3b CA3B 0 0
Vca3t CA3T 0 0
Vca4b CA4B 0 0
Vcb2t CB2T 0 0
Vcb3b CB3B 0 0
Vcb3t CB3T 0 0
Vcb4b CB4B 0 0

Xbooster GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T VSTORE 0 booster

.control
let diode_min = 1
let charge_min = 1

* ACTIVE DIODES
* Each trip is the top's lead over VSTORE where the switch gate falls through mid-rail. The
* enable, the second bottom plate, sits between 0.7 and 1.3 V when a series phase ends.
foreach level 1.0 2.0 3.0 3.6
  alter vstore dc = $level
  foreach enable 0.7 1.3
    alter ven dc = $enable
    dc vtop -0.1 0.2 2m
    let half = $level / 2
    * A failed measure keeps the value it had, so each trip is preset to -1 V, which fails.
    let diode_a_v = -1
    let diode_b_v = -1
    meas dc diode_a_v when v(xbooster.out_a)=$&half fall=1
    meas dc diode_b_v when v(xbooster.out_b)=$&half fall=1
    if diode_a_v lt diode_min
      let diode_min = diode_a_v
    end
    if diode_b_v lt diode_min
      let diode_min = diode_b_v
    end
  end
end
alter vstore dc = 0
alter ven dc = 0

* REVERSE BLOCKING
* Each trip is the pin's lead over the first cap top where the charge output rises through
* half the pin. The pin peaks from about 0.75 V at ss and 0 C to 1.5 V, and the other pin is
* held low.
foreach level 0.75 1.0 1.5
  alter vgenp dc = $level
  dc vcap -0.1 0.2 2m
  let half = $level / 2
  let charge_a_v = -1
  meas dc charge_a_v when v(xbooster.charge_a)=$&half rise=1
  if charge_a_v lt charge_min
    let charge_min = charge_a_v
  end
end
alter vgenp dc = 0
foreach level 0.75 1.0 1.5
  alter vgenn dc = $level
  dc vcapb -0.1 0.2 2m
  let half = $level / 2
  let charge_b_v = -1
  meas dc charge_b_v when v(xbooster.charge_b)=$&half rise=1
  if charge_b_v lt charge_min
    let charge_min = charge_b_v
  end
end

* MARGINS
* Positive means the switch cannot close against the charge's direction.
let diode_margin_mv = diode_min * 1000
let charge_margin_mv = charge_min * 1000
print diode_margin_mv charge_margin_mv
.endc
.end
