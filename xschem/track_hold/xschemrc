source [file dirname [info script]]/../xschemrc
