# vds_source: Rset body node left floating

## Cause
The rppd units carry a substrate terminal. With only VDDA VP1 VP1C A S as ports, the body net VSS was
local to the cell and floated, and the operating point reported a singular matrix at xsrc_a.vss before
falling back to gmin stepping.

## Fix
VSS is appended as the sixth port of vds_source (VDDA VP1 VP1C A S VSS) and every Rset unit has its
body on it. Every instance must now pass the ground net last.

## Run
`signoff sim signoff/dev_helper_bias.toml bias --corner tt_3v3_27C`, run.log, before: "singular matrix:
check node xsrc_a.vss"; after: no such warning.
