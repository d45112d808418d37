* charge-balance stimulator and isolation switch

* bench stimulator
* Time since STIM rose sets the two 200 us phases. The phase of the step's sign
* carries the extra charge cblock x step on top of its 200 nC. Edges of 2.5 us
* and a 1 us maximum time step keep the integrated phase charge within 0.5% of
* a 1 mV step, where 1 us edges at 2 us steps missed it by 3%.
.param charge=200n phase=200u edge=2.5u start=15u
bstim_time 0 stim_time i = v(stim) > {vdd/2} ? 1 : -1e5 * v(stim_time)
cstim_time stim_time 0 1
bdrive 0 drive i = (v(stim) > {vdd/2}) * (
+ ({charge} + max({cblock} * v(step), 0)) / {phase}
+   * 0.5 * (tanh((v(stim_time) - {start}) / {edge}) - tanh((v(stim_time) - {start} - {phase}) / {edge}))
+ - ({charge} + max(-{cblock} * v(step), 0)) / {phase}
+   * 0.5 * (tanh((v(stim_time) - {start} - {phase}) / {edge}) - tanh((v(stim_time) - {start} - 2 * {phase}) / {edge})))
cblock drive electrode {cblock}
rtissue electrode body {rtissue}
rbleed drive body 1g

* isolation switch, open while STIM is high
siso drive vin 0 stim isolation
.model isolation sw vt={-vdd/2} vh=0.05 ron=50 roff=1e13
