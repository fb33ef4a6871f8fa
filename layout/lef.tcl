gds read build/layout/ladrem_analog.gds
load ladrem_analog
file mkdir build/lef
lef write build/lef/ladrem_analog.lef -hide
quit -noprompt
