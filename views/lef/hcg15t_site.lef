# hcg15t site, written by generator/hcg.tcl from generator/template.tcl
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE hcg15t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.100 ;
END hcg15t

END LIBRARY
