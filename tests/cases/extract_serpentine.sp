Serpentine sweep of three axes on resistors alone
{{sources}}
rpin pin_drive_dc 0 1k
rx x_drive_dc 0 1k
rout out_drive_dc 0 1k
.dc vsweep 0 {{last}} 1
.control
run
wrdata {{output}} v(pin_drive_dc) v(x_drive_dc) v(out_drive_dc)
quit
.endc
.end
