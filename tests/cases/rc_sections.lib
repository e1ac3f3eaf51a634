* rc sections that call one another, as the sections of a model library do
.lib tt
.lib rc_sections.lib common
.param cload=1000f
.endl tt

.lib ff
.lib rc_sections.lib common
.param cload=500f
.endl ff

.lib common
r1 in out 'rvalue'
.param rvalue=1k
.endl common
