{{title}}
* ---------------------------------------------------------------------------
* ramp_check.sp          Ideal ramps through resistors into capacitors
* ---------------------------------------------------------------------------
* Each case is a pwl ramp of 1 V from t0 to t0 + dt behind r_th into c; the
* fitter must recover t0, dt and r_th from the crossings measured here.
{{options}}
{{circuits}}

.control
tran {{time_step}} {{stop}} 0 {{max_step}}
{{measures}}
quit
.endc
.end
