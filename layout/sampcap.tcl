# Sampling capacitor layout

# Place the 1 pF MIM
load sampcap
box values 0 0 0 0
select cell [magic::gencell_create cap_cmim sg13g2 {w 25.8 l 25.8}]
identify Cs

# Bring the top plate out on TopMetal1
box 25um 11.5um 30um 15.5um
paint metal6
label x c metal6
port make 2

# Bring the bottom plate out on Metal5
box -3um 11.5um 0um 15.5um
paint metal5
label a c metal5
port make 1

# Write the GDS
select top cell
gds write build/gds/sampcap.gds
quit -noprompt
