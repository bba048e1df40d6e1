periphsense sleep bench: power-down current, wake-up read and power-down entry with the sequencer co-simulated

* asleep from 16 ns, clock train from 1 us, wake-up rise at 1210 ns
.param t_train=1u t_wake_rise=1210n

* setup of the power-down release to the clock rise, as the datasheet gives it
.param t_wake=1n

.include sleep_circuit.inc
.include sleep_stimuli.inc
.include sleep_measure.inc

.end
