* inductor3 {{ geometry }}: differential and common-mode impedance of the model
.include {{ model }}

* differential: one floating current source from LB to LA, LC and the substrate grounded
Id nb pa dc 0 ac 1
Xd pa 0 nb 0 inductor3 w={{ w }} s={{ s }} d={{ d }} nr_r={{ turns }} m=1

* common mode: equal currents into LA and LB, LC grounded, measured to the tap point, so
* that unequal resistance of the halves does not shift the reactance
Ica 0 ca dc 0 ac 1
Icb 0 cb dc 0 ac 1
Xc ca 0 cb 0 inductor3 w={{ w }} s={{ s }} d={{ d }} nr_r={{ turns }} m=1

.control
set num_threads=1
ac dec 400 {{ start }} {{ stop }}
let zd = v(pa) - v(nb)
let zc = ((v(ca) + v(cb)) / 2 - v(xc.tap)) / 2
let ld = imag(zd) / (2 * pi * frequency)
let lc = imag(zc) / (2 * pi * frequency)
let qd = imag(zd) / real(zd)
let xd = imag(zd)
meas ac l_diff_low find ld at={{ low }}
meas ac l_cm_low find lc at={{ low }}
meas ac l_diff find ld at={{ frequency }}
meas ac q_diff find qd at={{ frequency }}
meas ac resonance when xd=0 fall=1
.endc
.end
