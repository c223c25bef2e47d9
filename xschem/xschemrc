# Opening the schematics here takes the kit's set-up
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
