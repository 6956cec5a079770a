# fo16 site fo16site, written by fo16/abstract (library.py, from fo16/row.toml)
VERSION 5.7 ;
SITE fo16site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END fo16site
END LIBRARY
