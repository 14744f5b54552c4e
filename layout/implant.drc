# Implant enclosure of diffusion and tap in one drawn block (KLayout DRC, one thread)
#
# The SKY130 rules psd.5a and nsd.5a: psdm and nsdm enclose the diffusion and tap that they
# cover by at least 0.125 um. The edge where a p and an n region of one diffusion or tap butt
# needs no enclosure (psd.5b, nsd.5b), so edge pairs on it are left out.
#
# klayout -b -r layout/implant.drc -rd input=GDS -rd top_cell=CELL -rd report=LYRDB
# layout/implant_check.py runs it and reads the report.

source($input, $top_cell)
report("implant enclosure of #{$top_cell}", $report)
threads(1)
deep

difftap = input(65, 20) + input(65, 44)
nsdm = input(93, 44)
psdm = input(94, 20)

pdt = difftap & psdm
ndt = difftap & nsdm
butt = pdt.edges & ndt.edges

puts("implant: difftap #{difftap.count}")

psdm.enclosing(pdt, 0.125, euclidian).not_interacting(butt).output("psd.5a", "min. enclosure of diffusion or tap by psdm: 0.125 um")
nsdm.enclosing(ndt, 0.125, euclidian).not_interacting(butt).output("nsd.5a", "min. enclosure of diffusion or tap by nsdm: 0.125 um")
