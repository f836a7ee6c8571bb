* ----------------------------------------------------------------
* switch_pair: two nfet switches on one gate phase
* ----------------------------------------------------------------
.subckt switch_pair A1 B1 A2 B2 G VSS
XM1 A1 G B1 VSS {{ kit.switch }} L={{ kit.length_um }} W={{ "%g" % size.width_um }} nf={{ size.fingers }}
XM2 A2 G B2 VSS {{ kit.switch }} L={{ kit.length_um }} W={{ "%g" % size.width_um }} nf={{ size.fingers }}
.ends switch_pair
