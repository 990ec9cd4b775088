dubhe-polar deck for the include test
.include lib/balun.spice
.include "/opt/absolute/models.spice"
.param code=127
.end
