# zalabs standard cells for IHP SG13G2, generated from GDS by `make views`.
# Technology: the kit's tech LEF ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef); read it first.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO za_a21oi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_a21oi_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.755 0.625 2.07 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.755 1.105 2.07 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.755 1.585 2.07 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 0.55 0.43 1.38 ;
        RECT 1.7 0.55 1.96 1.38 ;
        RECT 0.17 1.38 1.96 1.54 ;
        RECT 1.765 1.54 1.925 2.25 ;
        RECT 1.7 2.25 2.025 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.19 0.22 1.45 1.15 ;
      RECT 0.17 2.25 1.45 2.41 ;
      RECT 0.17 2.41 0.43 3.23 ;
      RECT 1.19 2.41 1.45 3.23 ;
      RECT 0.68 2.61 0.94 3.56 ;
  END
END za_a21oi_1

MACRO za_a22oi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_a22oi_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.755 0.625 2.07 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.755 1.105 2.07 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.755 2.545 2.07 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.755 1.585 2.07 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 0.55 0.43 1.38 ;
        RECT 2.21 0.55 2.47 1.38 ;
        RECT 0.17 1.38 2.47 1.54 ;
        RECT 1.765 1.54 1.925 2.27 ;
        RECT 1.7 2.27 2.025 2.87 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.19 0.22 1.45 1.15 ;
      RECT 0.17 2.25 1.45 2.41 ;
      RECT 2.21 2.25 2.47 3.18 ;
      RECT 0.17 2.41 0.43 3.23 ;
      RECT 1.19 2.41 1.45 3.18 ;
      RECT 0.68 2.61 0.94 3.56 ;
      RECT 1.19 3.18 2.47 3.34 ;
  END
END za_a22oi_1

MACRO za_and8_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_and8_buf_1 0 0 ;
  SIZE 12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.49 2.065 1.83 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.49 1.585 1.83 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.49 1.105 1.83 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.49 0.625 1.83 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.49 5.905 1.83 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 1.49 6.385 1.83 ;
    END
  END F
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 1.49 6.865 1.83 ;
    END
  END G
  PIN H
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 1.49 7.345 1.83 ;
    END
  END H
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.935 0.55 10.195 1.57 ;
        RECT 10.955 0.55 11.215 1.57 ;
        RECT 9.935 1.57 11.215 1.83 ;
        RECT 9.935 1.83 10.195 3.23 ;
        RECT 10.955 1.83 11.215 3.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 2.25 0.43 3.56 ;
        RECT 3.2 2.25 3.46 3.56 ;
        RECT 7.25 2.25 7.51 3.56 ;
        RECT 8 2.25 8.26 3.56 ;
        RECT 9.425 2.25 9.685 3.56 ;
        RECT 10.445 2.25 10.705 3.56 ;
        RECT 11.465 2.25 11.725 3.56 ;
        RECT 1.19 2.61 1.45 3.56 ;
        RECT 2.21 2.61 2.47 3.56 ;
        RECT 5.21 2.61 5.47 3.56 ;
        RECT 6.23 2.61 6.49 3.56 ;
        RECT 0 3.56 12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
        RECT 0.17 0.22 0.43 1.15 ;
        RECT 3.2 0.22 3.46 1.15 ;
        RECT 4.22 0.22 4.48 1.15 ;
        RECT 7.25 0.22 7.51 1.15 ;
        RECT 8 0.22 8.26 1.15 ;
        RECT 9.425 0.22 9.685 1.15 ;
        RECT 10.445 0.22 10.705 1.15 ;
        RECT 11.465 0.22 11.725 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.21 0.55 2.47 0.89 ;
      RECT 3.71 0.55 3.97 2.25 ;
      RECT 5.21 0.55 5.47 0.89 ;
      RECT 8.51 0.55 8.77 3.23 ;
      RECT 2.21 0.89 2.505 1.15 ;
      RECT 5.175 0.89 5.47 1.15 ;
      RECT 2.245 1.15 2.505 2.17 ;
      RECT 5.175 1.15 5.435 2.17 ;
      RECT 3.205 1.5 3.515 1.9 ;
      RECT 4.165 1.5 4.475 1.9 ;
      RECT 8.005 1.5 8.315 1.9 ;
      RECT 9.445 1.5 9.755 1.9 ;
      RECT 0.68 2.17 2.545 2.43 ;
      RECT 5.135 2.17 7 2.43 ;
      RECT 3.71 2.25 4.48 2.51 ;
      RECT 0.68 2.43 0.94 3.23 ;
      RECT 1.7 2.43 1.96 3.23 ;
      RECT 5.72 2.43 5.98 3.23 ;
      RECT 6.74 2.43 7 3.23 ;
      RECT 4.22 2.51 4.48 3.23 ;
    LAYER Via1 ;
      RECT 3.745 0.655 3.935 0.845 ;
      RECT 2.28 1.605 2.47 1.795 ;
      RECT 3.265 1.605 3.455 1.795 ;
      RECT 4.225 1.605 4.415 1.795 ;
      RECT 5.21 1.605 5.4 1.795 ;
      RECT 8.065 1.605 8.255 1.795 ;
      RECT 9.505 1.605 9.695 1.795 ;
      RECT 8.545 2.205 8.735 2.395 ;
    LAYER Metal2 ;
      RECT 8.06 0.605 8.26 0.65 ;
      RECT 3.695 0.65 8.305 0.85 ;
      RECT 8.06 0.85 8.26 1.845 ;
      RECT 9.5 1.555 9.7 2.2 ;
      RECT 2.23 1.6 3.505 1.8 ;
      RECT 4.175 1.6 5.45 1.8 ;
      RECT 8.495 2.2 9.745 2.4 ;
      RECT 9.5 2.4 9.7 2.445 ;
  END
END za_and8_buf_1

MACRO za_and8_tree_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_and8_tree_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.49 2.065 1.83 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.49 1.585 1.83 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.49 1.105 1.83 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.49 0.625 1.83 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.49 5.905 1.83 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 1.49 6.385 1.83 ;
    END
  END F
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 1.49 6.865 1.83 ;
    END
  END G
  PIN H
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 1.49 7.345 1.83 ;
    END
  END H
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.71 0.55 3.97 2.25 ;
        RECT 3.71 2.25 4.48 2.51 ;
        RECT 4.22 2.51 4.48 3.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 2.25 0.43 3.56 ;
        RECT 3.2 2.25 3.46 3.56 ;
        RECT 7.25 2.25 7.51 3.56 ;
        RECT 1.19 2.61 1.45 3.56 ;
        RECT 2.21 2.61 2.47 3.56 ;
        RECT 5.21 2.61 5.47 3.56 ;
        RECT 6.23 2.61 6.49 3.56 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.17 0.22 0.43 1.15 ;
        RECT 3.2 0.22 3.46 1.15 ;
        RECT 4.22 0.22 4.48 1.15 ;
        RECT 7.25 0.22 7.51 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.21 0.55 2.47 0.89 ;
      RECT 5.21 0.55 5.47 0.89 ;
      RECT 2.21 0.89 2.505 1.15 ;
      RECT 5.175 0.89 5.47 1.15 ;
      RECT 2.245 1.15 2.505 2.17 ;
      RECT 5.175 1.15 5.435 2.17 ;
      RECT 3.205 1.5 3.515 1.9 ;
      RECT 4.165 1.5 4.475 1.9 ;
      RECT 0.68 2.17 2.545 2.43 ;
      RECT 5.135 2.17 7 2.43 ;
      RECT 0.68 2.43 0.94 3.23 ;
      RECT 1.7 2.43 1.96 3.23 ;
      RECT 5.72 2.43 5.98 3.23 ;
      RECT 6.74 2.43 7 3.23 ;
    LAYER Via1 ;
      RECT 2.28 1.605 2.47 1.795 ;
      RECT 3.265 1.605 3.455 1.795 ;
      RECT 4.225 1.605 4.415 1.795 ;
      RECT 5.21 1.605 5.4 1.795 ;
    LAYER Metal2 ;
      RECT 2.23 1.6 3.505 1.8 ;
      RECT 4.175 1.6 5.45 1.8 ;
  END
END za_and8_tree_1

MACRO za_aoi_spf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_aoi_spf_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.33 1.585 1.67 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.33 2.545 1.67 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.33 2.065 1.67 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.33 0.625 1.67 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 0.55 1.08 0.78 ;
        RECT 0.87 0.78 1.03 1.85 ;
        RECT 0.815 1.85 1.59 2.07 ;
        RECT 1.33 2.07 1.59 2.67 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 2.25 0.57 3.56 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.31 0.22 0.57 0.78 ;
        RECT 1.94 0.22 2.2 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.33 0.55 1.59 1.15 ;
      RECT 2.45 0.55 2.71 1.15 ;
      RECT 0.82 2.25 1.08 3.08 ;
      RECT 2.45 2.25 2.71 3.08 ;
      RECT 0.82 3.08 2.71 3.34 ;
    LAYER Via1 ;
      RECT 1.365 0.755 1.555 0.945 ;
      RECT 2.485 0.755 2.675 0.945 ;
    LAYER Metal2 ;
      RECT 1.315 0.75 2.725 0.95 ;
  END
END za_aoi_spf_1

MACRO za_aoi_wpf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_aoi_wpf_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.33 1.585 1.67 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.33 2.545 1.67 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.33 2.065 1.67 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.33 0.625 1.67 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 0.55 1.08 0.78 ;
        RECT 0.87 0.78 1.03 1.85 ;
        RECT 0.815 1.85 1.59 2.35 ;
        RECT 1.33 2.35 1.59 2.81 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 2.53 0.57 3.56 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.31 0.22 0.57 0.78 ;
        RECT 1.94 0.22 2.2 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.33 0.55 1.59 1.15 ;
      RECT 2.45 0.55 2.71 1.15 ;
      RECT 0.82 2.53 1.08 3.08 ;
      RECT 2.45 2.53 2.71 3.08 ;
      RECT 0.82 3.08 2.71 3.34 ;
    LAYER Via1 ;
      RECT 1.365 0.755 1.555 0.945 ;
      RECT 2.485 0.755 2.675 0.945 ;
    LAYER Metal2 ;
      RECT 1.315 0.75 2.725 0.95 ;
  END
END za_aoi_wpf_1

MACRO za_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 1.5 0.635 1.9 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.55 1.09 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 2.25 0.58 3.56 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.32 0.22 0.58 1.15 ;
    END
  END VSS
END za_inv_1

MACRO za_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_mux2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.33 2.065 1.645 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.755 3.505 2.07 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.51 1.86 2.64 2.07 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.25 0.55 4.51 1.15 ;
        RECT 4.35 1.15 4.51 2.25 ;
        RECT 4.215 2.25 4.51 3.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.68 0.22 0.94 0.81 ;
      RECT 1.19 0.22 1.45 0.81 ;
      RECT 3.23 0.22 3.49 1.15 ;
      RECT 3.74 0.22 4 1.15 ;
      RECT 0.17 0.55 0.43 0.99 ;
      RECT 2.21 0.55 2.47 1.15 ;
      RECT 0.17 0.99 1.585 1.15 ;
      RECT 0.17 1.15 0.33 2.25 ;
      RECT 1.425 1.15 1.585 1.59 ;
      RECT 2.245 1.15 2.47 1.38 ;
      RECT 4.01 1.33 4.17 1.38 ;
      RECT 2.245 1.38 4.17 1.54 ;
      RECT 2.82 1.54 2.98 2.27 ;
      RECT 4.01 1.54 4.17 1.59 ;
      RECT 0.51 1.81 0.67 1.86 ;
      RECT 2.48 1.81 2.64 1.86 ;
      RECT 0.17 2.25 0.43 3.23 ;
      RECT 0.68 2.25 0.94 3.56 ;
      RECT 1.19 2.25 2.47 2.41 ;
      RECT 3.23 2.25 3.49 3.18 ;
      RECT 3.74 2.25 4 3.56 ;
      RECT 2.72 2.27 2.98 2.87 ;
      RECT 1.19 2.41 1.45 3.23 ;
      RECT 2.21 2.41 2.47 3.18 ;
      RECT 1.7 2.61 1.96 3.56 ;
      RECT 2.21 3.18 3.49 3.34 ;
  END
END za_mux2_1

MACRO za_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_nand2_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 1.5 0.635 1.9 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.285 1.5 1.595 1.9 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.34 0.55 1.6 0.89 ;
        RECT 0.83 0.89 1.6 1.15 ;
        RECT 0.83 1.15 1.09 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 2.25 0.58 3.56 ;
        RECT 1.34 2.25 1.6 3.56 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.32 0.22 0.58 1.15 ;
    END
  END VSS
END za_nand2_1

MACRO za_nand3_cout_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_nand3_cout_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.49 1.585 1.83 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.49 1.105 1.83 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.49 0.625 1.83 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.7 0.55 1.96 0.89 ;
        RECT 1.7 0.89 2.025 1.15 ;
        RECT 1.765 1.15 2.025 2.17 ;
        RECT 0.68 2.17 2.065 2.43 ;
        RECT 0.68 2.43 0.94 3.23 ;
        RECT 1.7 2.43 1.96 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 2.25 0.43 3.56 ;
        RECT 1.19 2.61 1.45 3.56 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.17 0.22 0.43 1.15 ;
    END
  END VSS
END za_nand3_cout_1

MACRO za_nand3_crail_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_nand3_crail_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.49 0.625 1.83 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.49 1.105 1.83 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.49 1.585 1.83 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.7 0.55 1.96 0.89 ;
        RECT 1.7 0.89 2.025 1.15 ;
        RECT 1.765 1.15 2.025 2.17 ;
        RECT 0.68 2.17 2.065 2.43 ;
        RECT 0.68 2.43 0.94 3.23 ;
        RECT 1.7 2.43 1.96 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 2.25 0.43 3.56 ;
        RECT 1.19 2.61 1.45 3.56 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.17 0.22 0.43 1.15 ;
    END
  END VSS
END za_nand3_crail_1

MACRO za_nand4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_nand4_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.49 2.065 1.83 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.49 1.585 1.83 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.49 1.105 1.83 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.49 0.625 1.83 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.21 0.55 2.47 0.89 ;
        RECT 2.21 0.89 2.505 1.15 ;
        RECT 2.245 1.15 2.505 2.17 ;
        RECT 0.68 2.17 2.545 2.43 ;
        RECT 0.68 2.43 0.94 3.23 ;
        RECT 1.7 2.43 1.96 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 2.25 0.43 3.56 ;
        RECT 1.19 2.61 1.45 3.56 ;
        RECT 2.21 2.61 2.47 3.56 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.17 0.22 0.43 1.15 ;
    END
  END VSS
END za_nand4_1

MACRO za_nand4ps_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_nand4ps_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.595 2.065 1.935 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.595 1.585 1.935 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.595 1.105 1.935 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.595 0.625 1.935 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.21 0.55 2.47 0.89 ;
        RECT 2.21 0.89 2.505 1.15 ;
        RECT 2.245 1.15 2.505 2.17 ;
        RECT 0.68 2.17 2.545 2.43 ;
        RECT 0.68 2.43 0.94 3.23 ;
        RECT 1.7 2.43 1.96 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 2.25 0.43 3.56 ;
        RECT 1.19 2.61 1.45 3.56 ;
        RECT 2.21 2.61 2.47 3.56 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.17 0.22 0.43 1.36 ;
    END
  END VSS
END za_nand4ps_1

MACRO za_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_nor2_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 1.5 0.635 1.9 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.285 1.5 1.595 1.9 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.55 1.09 2.25 ;
        RECT 0.83 2.25 1.6 2.51 ;
        RECT 1.34 2.51 1.6 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 2.25 0.58 3.56 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.32 0.22 0.58 1.15 ;
        RECT 1.34 0.22 1.6 1.15 ;
    END
  END VSS
END za_nor2_1

MACRO za_o21ai_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_o21ai_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.755 0.625 2.07 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.755 1.105 2.07 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.755 1.585 2.07 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.765 1.1 1.925 2.25 ;
        RECT 0.17 2.25 2.025 2.41 ;
        RECT 1.7 2.41 2.025 3.23 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.68 0.22 0.94 1.15 ;
      RECT 0.17 0.55 0.43 1.38 ;
      RECT 1.19 0.55 1.45 1.38 ;
      RECT 1.7 0.55 1.96 1.1 ;
      RECT 1.7 1.1 1.765 1.15 ;
      RECT 1.925 1.1 1.96 1.15 ;
      RECT 0.17 1.38 1.45 1.54 ;
      RECT 0.17 2.41 0.43 3.23 ;
      RECT 1.19 2.61 1.45 3.56 ;
  END
END za_o21ai_1

MACRO za_xnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_xnor2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.51 1.33 2.675 1.54 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.225 1.86 1.655 2.07 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 0.55 3.49 1.15 ;
        RECT 3.33 1.15 3.49 2.25 ;
        RECT 2.72 2.25 3.49 2.41 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.19 0.22 1.45 1.15 ;
      RECT 2.21 0.22 2.47 0.81 ;
      RECT 0.17 0.55 0.43 1.15 ;
      RECT 1.7 0.55 1.96 0.99 ;
      RECT 2.72 0.55 2.98 0.99 ;
      RECT 1.7 0.99 2.98 1.15 ;
      RECT 0.17 1.15 0.33 2.25 ;
      RECT 0.51 1.54 0.67 1.59 ;
      RECT 2.515 1.54 2.675 1.59 ;
      RECT 1.36 1.81 1.52 1.86 ;
      RECT 2.99 1.81 3.15 1.86 ;
      RECT 2.38 1.86 3.15 2.02 ;
      RECT 2.38 2.02 2.54 2.25 ;
      RECT 2.99 2.02 3.15 2.07 ;
      RECT 0.17 2.25 2.54 2.41 ;
      RECT 0.68 2.41 0.94 3.23 ;
      RECT 2.72 2.41 2.98 3.23 ;
      RECT 0.17 2.61 0.43 3.56 ;
      RECT 1.19 2.61 1.45 3.56 ;
      RECT 1.7 2.61 1.96 3.56 ;
      RECT 3.23 2.61 3.49 3.56 ;
  END
END za_xnor2_1

MACRO za_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN za_xor2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.51 1.86 2.675 2.07 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.225 1.33 1.655 1.54 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.72 0.99 3.49 1.15 ;
        RECT 3.33 1.15 3.49 2.25 ;
        RECT 3.23 2.25 3.49 3.23 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.17 0.22 0.43 0.81 ;
      RECT 1.19 0.22 1.45 0.81 ;
      RECT 1.7 0.22 1.96 0.81 ;
      RECT 3.23 0.22 3.49 0.81 ;
      RECT 0.68 0.55 0.94 0.99 ;
      RECT 2.72 0.55 2.98 0.99 ;
      RECT 0.17 0.99 2.54 1.15 ;
      RECT 0.17 1.15 0.33 2.25 ;
      RECT 2.38 1.15 2.54 1.38 ;
      RECT 2.99 1.33 3.15 1.38 ;
      RECT 2.38 1.38 3.15 1.54 ;
      RECT 1.36 1.54 1.52 1.59 ;
      RECT 2.99 1.54 3.15 1.59 ;
      RECT 0.51 1.81 0.67 1.86 ;
      RECT 2.515 1.81 2.675 1.86 ;
      RECT 0.17 2.25 0.43 3.23 ;
      RECT 1.19 2.25 1.45 3.56 ;
      RECT 1.7 2.25 2.98 2.41 ;
      RECT 1.7 2.41 1.96 3.23 ;
      RECT 2.72 2.41 2.98 3.23 ;
      RECT 2.21 2.61 2.47 3.56 ;
  END
END za_xor2_1

END LIBRARY
