model test deck
.include ip/seccds.spice
.include ip/seccds_caps.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seccds_seq.vvp"]
.end
