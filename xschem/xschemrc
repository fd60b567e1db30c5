# Abbisa: xschem set-up on the IHP SG13G2 kit (PDK_ROOT and PDK=ihp-sg13g2 from the environment).
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
