# Kitedge row site (12 tracks), from kitedge/template/template.yaml.
VERSION 5.7 ;
SITE kitedge_12t_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 4.08 ;
END kitedge_12t_site
END LIBRARY
