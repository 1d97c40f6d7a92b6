* FOURIER AMPLITUDES
* The window must hold whole periods of 100 MHz and 5.8 GHz, and be linearized first.
let t = time
let if_i = 2*mean(v(if_out)*cos(2*pi*1e8*t))
let if_q = 2*mean(v(if_out)*sin(2*pi*1e8*t))
let rf_i = 2*mean(v(rf)*cos(2*pi*5.8e9*t))
let rf_q = 2*mean(v(rf)*sin(2*pi*5.8e9*t))
let if_amplitude = sqrt(if_i^2 + if_q^2)
let rf_amplitude = sqrt(rf_i^2 + rf_q^2)
let gain_db = db(if_amplitude/rf_amplitude)
