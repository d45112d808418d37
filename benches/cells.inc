* seccds top level and cells
* Every cell is included, so that a configuration that lists only some of them
* still finds the rest.
.include ip/seccds.spice
.include ip/seccds_bias.spice
.include ip/seccds_ota.spice
.include ip/seccds_buf.spice
.include ip/seccds_caps.spice
.include ip/seccds_tg.spice
