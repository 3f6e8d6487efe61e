VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE cc_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END cc_site

MACRO cc_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_inv_1 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 1.44 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.44 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 3.605 0.61 3.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.48 1.09 7.08 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.24 0.53 1.1 ;
      RECT 0.37 6.14 0.53 7.32 ;
  END
END cc_inv_1

MACRO cc_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_inv_2 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 1.92 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 3.605 0.61 3.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.48 1.09 7.08 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.24 0.53 1.1 ;
      RECT 1.39 0.24 1.55 1.1 ;
      RECT 0.37 6.14 0.53 7.32 ;
      RECT 1.39 6.14 1.55 7.32 ;
  END
END cc_inv_2

MACRO cc_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_inv_4 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 2.88 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.88 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 3.605 0.61 3.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.48 1.09 3.605 ;
        RECT 1.9 0.48 2.06 3.605 ;
        RECT 0.83 3.605 2.06 3.955 ;
        RECT 0.83 3.955 1.09 7.08 ;
        RECT 1.9 3.955 2.06 7.08 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.24 0.53 1.1 ;
      RECT 1.39 0.24 1.55 1.1 ;
      RECT 2.41 0.24 2.57 1.1 ;
      RECT 0.37 6.14 0.53 7.32 ;
      RECT 1.39 6.14 1.55 7.32 ;
      RECT 2.41 6.14 2.57 7.32 ;
  END
END cc_inv_4

MACRO cc_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_buf_1 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 2.4 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.4 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 3.605 0.61 3.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 0.48 2 6.12 ;
        RECT 1.79 6.12 2.05 7.08 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.33 0.24 1.49 0.86 ;
      RECT 0.82 0.48 0.98 3.7 ;
      RECT 1.47 3.65 1.63 3.7 ;
      RECT 0.82 3.7 1.63 3.86 ;
      RECT 0.82 3.86 0.98 7.08 ;
      RECT 1.47 3.86 1.63 3.91 ;
      RECT 1.33 6.5 1.49 7.32 ;
  END
END cc_buf_1

MACRO cc_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_buf_2 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 2.88 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.88 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 3.605 0.61 3.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 0.48 2 6.12 ;
        RECT 1.79 6.12 2.05 7.08 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.33 0.24 1.49 0.96 ;
      RECT 2.35 0.24 2.51 1.1 ;
      RECT 0.82 0.48 0.98 3.7 ;
      RECT 1.47 3.65 1.63 3.7 ;
      RECT 0.82 3.7 1.63 3.86 ;
      RECT 0.82 3.86 0.98 7.08 ;
      RECT 1.47 3.86 1.63 3.91 ;
      RECT 2.35 6.14 2.51 7.32 ;
      RECT 1.33 6.35 1.49 7.32 ;
  END
END cc_buf_2

MACRO cc_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_buf_4 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 3.84 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.84 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 3.605 0.61 3.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 0.48 2 3.605 ;
        RECT 2.86 0.48 3.02 3.605 ;
        RECT 1.84 3.605 3.02 3.955 ;
        RECT 1.84 3.955 2 6.12 ;
        RECT 2.86 3.955 3.02 7.08 ;
        RECT 1.79 6.12 2.05 7.08 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 1.33 0.24 1.49 1.1 ;
      RECT 2.35 0.24 2.51 1.1 ;
      RECT 3.37 0.24 3.53 1.1 ;
      RECT 0.82 0.48 0.98 3.7 ;
      RECT 1.47 3.65 1.63 3.7 ;
      RECT 0.82 3.7 1.63 3.86 ;
      RECT 0.82 3.86 0.98 7.08 ;
      RECT 1.47 3.86 1.63 3.91 ;
      RECT 1.33 6.14 1.49 7.32 ;
      RECT 2.35 6.14 2.51 7.32 ;
      RECT 3.37 6.14 3.53 7.32 ;
  END
END cc_buf_4

MACRO cc_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_xor2_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 3.84 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.84 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 3.23 1.57 3.28 ;
        RECT 0.985 3.28 2.675 3.44 ;
        RECT 0.985 3.44 1.57 3.49 ;
        RECT 2.515 3.44 2.675 3.91 ;
        RECT 0.985 3.49 1.145 3.91 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.475 3.65 0.635 4.12 ;
        RECT 2.005 3.65 2.165 4.12 ;
        RECT 1.31 4.07 1.57 4.12 ;
        RECT 0.475 4.12 2.165 4.28 ;
        RECT 1.31 4.28 1.57 4.33 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.77 0.5 2.93 2.86 ;
        RECT 3.23 2.81 3.49 2.86 ;
        RECT 2.77 2.86 3.68 3.02 ;
        RECT 3.23 3.02 3.68 3.07 ;
        RECT 3.52 3.07 3.68 6.1 ;
        RECT 3.28 6.1 3.68 6.66 ;
        RECT 3.28 6.66 3.44 7.06 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.22 0.24 0.38 1.16 ;
      RECT 1.24 0.24 1.4 1.16 ;
      RECT 1.75 0.24 1.91 1.16 ;
      RECT 3.28 0.24 3.44 1.16 ;
      RECT 0.73 0.5 0.89 0.685 ;
      RECT 0.705 0.685 0.915 0.975 ;
      RECT 0.73 0.975 0.89 1.16 ;
      RECT 3.025 3.65 3.185 4.54 ;
      RECT 0.705 4.475 0.915 4.54 ;
      RECT 0.705 4.54 3.185 4.7 ;
      RECT 0.705 4.7 0.915 4.765 ;
      RECT 1.24 4.7 1.4 7.06 ;
      RECT 1.75 4.96 2.93 5.12 ;
      RECT 1.75 5.12 1.91 7.06 ;
      RECT 2.77 5.12 2.93 7.06 ;
      RECT 0.22 6.1 0.38 7.32 ;
      RECT 2.26 6.1 2.42 7.32 ;
    LAYER Via1 ;
      RECT 0.715 0.735 0.905 0.925 ;
      RECT 0.715 4.525 0.905 4.715 ;
    LAYER Metal2 ;
      RECT 0.71 0.685 0.91 4.765 ;
  END
END cc_xor2_1

MACRO cc_xnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_xnor2_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 3.84 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.84 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.985 3.65 1.145 4.07 ;
        RECT 2.515 3.65 2.675 4.12 ;
        RECT 0.985 4.07 1.57 4.12 ;
        RECT 0.985 4.12 2.675 4.28 ;
        RECT 1.31 4.28 1.57 4.33 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 3.23 1.57 3.28 ;
        RECT 0.475 3.28 2.165 3.44 ;
        RECT 0.475 3.44 0.635 3.91 ;
        RECT 1.31 3.44 1.57 3.49 ;
        RECT 2.005 3.44 2.165 3.91 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 0.5 3.44 0.75 ;
        RECT 3.28 0.75 3.68 1.16 ;
        RECT 3.52 1.16 3.68 4.49 ;
        RECT 3.23 4.49 3.68 4.54 ;
        RECT 2.77 4.54 3.68 4.7 ;
        RECT 2.77 4.7 2.93 7.06 ;
        RECT 3.23 4.7 3.49 4.75 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.22 0.24 0.38 1.16 ;
      RECT 2.26 0.24 2.42 1.16 ;
      RECT 1.24 0.5 1.4 2.86 ;
      RECT 1.75 0.5 1.91 2.44 ;
      RECT 2.77 0.5 2.93 2.44 ;
      RECT 1.75 2.44 2.93 2.6 ;
      RECT 0.705 2.795 0.915 2.86 ;
      RECT 0.705 2.86 3.185 3.02 ;
      RECT 0.705 3.02 0.915 3.085 ;
      RECT 3.025 3.02 3.185 3.91 ;
      RECT 0.22 6.1 0.38 7.32 ;
      RECT 0.73 6.1 0.89 6.435 ;
      RECT 1.24 6.1 1.4 7.32 ;
      RECT 1.75 6.1 1.91 7.32 ;
      RECT 3.28 6.1 3.44 7.32 ;
      RECT 0.705 6.435 0.915 6.725 ;
      RECT 0.73 6.725 0.89 7.06 ;
    LAYER Via1 ;
      RECT 0.715 2.845 0.905 3.035 ;
      RECT 0.715 6.485 0.905 6.675 ;
    LAYER Metal2 ;
      RECT 0.71 2.795 0.91 6.725 ;
  END
END cc_xnor2_1

MACRO cc_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_maj3_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 3.84 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.84 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 3.23 2.53 3.28 ;
        RECT 0.955 3.28 2.645 3.44 ;
        RECT 0.955 3.44 1.115 3.91 ;
        RECT 2.27 3.44 2.645 3.49 ;
        RECT 2.485 3.49 2.645 3.91 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.465 3.65 1.625 4.12 ;
        RECT 2.995 3.65 3.155 4.07 ;
        RECT 2.75 4.07 3.155 4.12 ;
        RECT 1.465 4.12 3.155 4.28 ;
        RECT 2.75 4.28 3.01 4.33 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 3.635 2.135 3.925 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 0.5 0.35 0.685 ;
        RECT 0.165 0.685 0.375 0.975 ;
        RECT 0.19 0.975 0.35 2.39 ;
        RECT 0.19 2.39 0.61 2.6 ;
        RECT 0.35 2.6 0.61 2.65 ;
        RECT 0.19 6.1 0.35 6.435 ;
        RECT 0.165 6.435 0.375 6.725 ;
        RECT 0.19 6.725 0.35 7.06 ;
      LAYER Metal2 ;
        RECT 0.17 0.685 0.37 6.725 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.24 0.86 1.16 ;
      RECT 2.74 0.24 2.9 1.16 ;
      RECT 1.72 0.5 1.88 0.685 ;
      RECT 2.23 0.5 2.39 2.86 ;
      RECT 3.25 0.5 3.41 2.86 ;
      RECT 1.695 0.685 1.905 0.975 ;
      RECT 1.72 0.975 1.88 1.16 ;
      RECT 1.695 2.795 1.905 2.86 ;
      RECT 0.445 2.86 1.905 3.02 ;
      RECT 2.23 2.86 3.41 3.02 ;
      RECT 0.445 3.02 0.605 3.91 ;
      RECT 1.695 3.02 1.905 3.085 ;
      RECT 2.23 4.54 3.41 4.7 ;
      RECT 2.23 4.7 2.39 7.06 ;
      RECT 3.25 4.7 3.41 7.06 ;
      RECT 0.7 6.1 0.86 7.32 ;
      RECT 1.72 6.1 1.88 6.435 ;
      RECT 2.74 6.1 2.9 7.32 ;
      RECT 1.695 6.435 1.905 6.725 ;
      RECT 1.72 6.725 1.88 7.06 ;
    LAYER Via1 ;
      RECT 0.175 0.735 0.365 0.925 ;
      RECT 1.705 0.735 1.895 0.925 ;
      RECT 1.705 2.845 1.895 3.035 ;
      RECT 0.175 6.485 0.365 6.675 ;
      RECT 1.705 6.485 1.895 6.675 ;
    LAYER Metal2 ;
      RECT 1.7 0.685 1.9 2.84 ;
      RECT 1.41 2.84 1.9 3.085 ;
      RECT 1.41 3.085 1.61 4.52 ;
      RECT 1.41 4.52 1.9 4.72 ;
      RECT 1.7 4.72 1.9 6.725 ;
  END
END cc_maj3_1

MACRO cc_majn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_majn_1 0 0 ;
  SIZE 17.76 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 17.76 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 17.76 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.5 1.23 1.66 1.55 ;
        RECT 3.48 1.23 3.64 1.55 ;
        RECT 3.99 1.23 4.15 1.55 ;
        RECT 1.5 1.55 4.15 1.81 ;
        RECT 1.5 1.81 1.66 2.04 ;
        RECT 3.48 1.81 3.64 2.04 ;
        RECT 3.99 1.81 4.15 2.04 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.64 1.23 6.8 1.55 ;
        RECT 8.62 1.23 8.78 1.55 ;
        RECT 9.13 1.23 9.29 1.55 ;
        RECT 6.64 1.55 9.29 1.81 ;
        RECT 6.64 1.81 6.8 2.04 ;
        RECT 8.62 1.81 8.78 2.04 ;
        RECT 9.13 1.81 9.29 2.04 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.78 1.23 11.94 1.55 ;
        RECT 13.76 1.23 13.92 1.55 ;
        RECT 14.27 1.23 14.43 1.55 ;
        RECT 11.78 1.55 14.43 1.81 ;
        RECT 11.78 1.81 11.94 2.04 ;
        RECT 13.76 1.81 13.92 2.04 ;
        RECT 14.27 1.81 14.43 2.04 ;
    END
  END C
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.68 3.635 15.995 3.925 ;
    END
  END R
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.6 0.5 16.76 0.635 ;
        RECT 16.575 0.635 16.785 0.925 ;
        RECT 16.6 0.925 16.76 1.42 ;
        RECT 16.67 4.07 16.93 4.12 ;
        RECT 16.6 4.12 16.93 4.33 ;
        RECT 16.6 4.33 16.76 6.685 ;
        RECT 16.575 6.685 16.785 6.975 ;
        RECT 16.6 6.975 16.76 7.06 ;
      LAYER Metal2 ;
        RECT 16.58 0.635 16.78 6.975 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 16.09 0.24 16.25 0.76 ;
      RECT 15.58 0.5 15.74 2.44 ;
      RECT 2.49 2.22 2.65 2.27 ;
      RECT 7.63 2.22 7.79 2.27 ;
      RECT 12.77 2.22 12.93 2.27 ;
      RECT 2.49 2.27 15.21 2.43 ;
      RECT 16.345 2.39 16.505 2.44 ;
      RECT 2.49 2.43 2.65 2.48 ;
      RECT 7.63 2.43 7.79 2.48 ;
      RECT 12.77 2.43 12.93 2.48 ;
      RECT 15.05 2.43 15.21 2.44 ;
      RECT 15.05 2.44 16.505 2.6 ;
      RECT 16.345 2.6 16.505 2.65 ;
      RECT 16.09 6.6 16.25 7.32 ;
    LAYER Via1 ;
      RECT 16.585 0.685 16.775 0.875 ;
      RECT 16.585 6.735 16.775 6.925 ;
  END
END cc_majn_1

MACRO cc_fa_mirror_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_fa_mirror_1 0 0 ;
  SIZE 8.64 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 8.64 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 8.64 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.745 4.425 1.81 ;
        RECT 2.8 1.81 4.425 1.97 ;
        RECT 2.75 1.97 3.01 2.23 ;
        RECT 4.215 1.97 4.425 2.035 ;
        RECT 2.8 2.23 2.96 2.86 ;
        RECT 4.5 2.795 4.71 2.86 ;
        RECT 0.955 2.86 2.96 3.02 ;
        RECT 4.5 2.86 6.725 3.02 ;
        RECT 0.955 3.02 1.115 3.91 ;
        RECT 2.485 3.02 2.645 3.91 ;
        RECT 4.5 3.02 4.71 3.085 ;
        RECT 6.565 3.02 6.725 3.91 ;
        RECT 4.525 3.085 4.685 3.91 ;
      LAYER Metal2 ;
        RECT 4.22 1.745 4.42 1.79 ;
        RECT 4.22 1.79 4.45 2.035 ;
        RECT 4.25 2.035 4.45 2.21 ;
        RECT 4.25 2.21 4.705 2.41 ;
        RECT 4.505 2.41 4.705 3.085 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 3.65 0.61 3.845 ;
        RECT 1.975 3.65 2.135 3.845 ;
        RECT 5.035 3.65 5.195 4.055 ;
        RECT 7.075 3.65 7.235 4.33 ;
        RECT 0.35 3.845 0.63 3.91 ;
        RECT 1.95 3.845 2.16 4.135 ;
        RECT 0.42 3.91 0.63 4.135 ;
        RECT 5.01 4.055 5.22 4.345 ;
        RECT 6.135 4.265 6.345 4.33 ;
        RECT 6.135 4.33 7.235 4.49 ;
        RECT 6.135 4.49 6.345 4.555 ;
      LAYER Metal2 ;
        RECT 0.425 3.845 0.625 3.89 ;
        RECT 1.955 3.845 2.155 3.89 ;
        RECT 0.425 3.89 2.155 4.09 ;
        RECT 5.015 4.055 5.215 4.1 ;
        RECT 0.425 4.09 0.625 4.135 ;
        RECT 1.955 4.09 2.155 6.63 ;
        RECT 4.76 4.1 6.34 4.3 ;
        RECT 4.76 4.3 5.215 4.345 ;
        RECT 6.14 4.3 6.34 4.555 ;
        RECT 4.76 4.345 4.96 6.62 ;
        RECT 4.7 6.62 4.96 6.82 ;
        RECT 1.955 6.63 3.46 6.83 ;
        RECT 4.7 6.82 4.9 7.25 ;
        RECT 3.26 6.83 3.46 7.25 ;
        RECT 3.26 7.25 4.9 7.45 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.015 2.23 7.28 2.39 ;
        RECT 4.015 2.39 4.175 3.07 ;
        RECT 7.07 2.39 7.33 2.65 ;
        RECT 7.095 2.65 7.305 3.085 ;
        RECT 3.76 3.07 4.175 3.23 ;
        RECT 3.76 3.23 3.92 3.28 ;
        RECT 3.505 3.28 3.92 3.44 ;
        RECT 7.56 3.425 7.77 3.715 ;
        RECT 3.505 3.44 3.665 4.54 ;
        RECT 1.465 3.65 1.625 3.7 ;
        RECT 5.545 3.65 5.705 3.7 ;
        RECT 1.36 3.7 1.625 3.91 ;
        RECT 5.545 3.7 5.84 3.91 ;
        RECT 7.585 3.715 7.745 3.91 ;
        RECT 1.36 3.91 1.52 4.75 ;
        RECT 5.68 3.91 5.84 4.895 ;
        RECT 2.995 4.54 3.665 4.7 ;
        RECT 2.995 4.7 3.155 4.75 ;
        RECT 1.36 4.75 3.155 4.91 ;
        RECT 5.655 4.895 5.865 5.185 ;
      LAYER Metal2 ;
        RECT 7.1 2.795 7.3 2.84 ;
        RECT 7.1 2.84 7.51 3.085 ;
        RECT 7.31 3.085 7.51 3.425 ;
        RECT 7.31 3.425 7.765 3.47 ;
        RECT 7.055 3.47 7.765 3.67 ;
        RECT 7.055 3.67 7.255 3.89 ;
        RECT 7.565 3.67 7.765 3.715 ;
        RECT 6.62 3.89 7.255 4.09 ;
        RECT 6.62 4.09 6.82 4.73 ;
        RECT 6.545 4.73 6.82 4.93 ;
        RECT 5.66 4.895 5.86 4.94 ;
        RECT 6.545 4.93 6.745 4.94 ;
        RECT 5.66 4.94 6.745 5.14 ;
        RECT 5.66 5.14 5.86 5.185 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.25 0.5 3.41 0.695 ;
        RECT 3.225 0.695 3.435 0.71 ;
        RECT 3.225 0.71 3.49 0.97 ;
        RECT 3.225 0.97 3.435 0.985 ;
        RECT 3.25 0.985 3.41 1.1 ;
        RECT 2.97 5.105 3.18 5.395 ;
        RECT 2.995 5.395 3.155 5.8 ;
        RECT 2.995 5.8 3.41 5.96 ;
        RECT 3.25 5.96 3.41 7.06 ;
      LAYER Metal2 ;
        RECT 3.23 0.695 3.43 0.74 ;
        RECT 2.975 0.74 3.43 0.985 ;
        RECT 2.975 0.985 3.175 5.395 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.76 0.5 3.92 0.71 ;
        RECT 3.71 0.71 3.97 0.97 ;
        RECT 3.735 0.97 3.945 1.195 ;
        RECT 3.76 6.14 3.92 6.575 ;
        RECT 3.735 6.575 3.945 6.865 ;
        RECT 3.76 6.865 3.92 7.06 ;
      LAYER Metal2 ;
        RECT 3.74 0.905 3.94 2.63 ;
        RECT 3.74 2.63 4.195 2.83 ;
        RECT 3.995 2.83 4.195 3.47 ;
        RECT 3.995 3.47 4.42 3.67 ;
        RECT 4.22 3.67 4.42 6.62 ;
        RECT 3.74 6.575 3.94 6.62 ;
        RECT 3.74 6.62 4.42 6.82 ;
        RECT 3.74 6.82 3.94 6.865 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.24 0.86 1.1 ;
      RECT 2.74 0.24 2.9 1.1 ;
      RECT 4.27 0.24 4.43 1.1 ;
      RECT 6.82 0.24 6.98 1.1 ;
      RECT 7.84 0.24 8 1.1 ;
      RECT 1.815 0.485 2.025 0.5 ;
      RECT 0.19 0.5 0.35 1.39 ;
      RECT 1.21 0.5 1.37 1.39 ;
      RECT 1.72 0.5 2.025 0.775 ;
      RECT 2.23 0.5 2.39 1.1 ;
      RECT 4.78 0.5 4.94 1.1 ;
      RECT 5.29 0.5 5.45 1.1 ;
      RECT 5.8 0.5 5.96 1.81 ;
      RECT 6.31 0.5 6.47 1.39 ;
      RECT 7.33 0.5 7.49 1.39 ;
      RECT 1.72 0.775 1.88 1.6 ;
      RECT 0.19 1.39 1.37 1.55 ;
      RECT 6.31 1.39 7.49 1.55 ;
      RECT 1.72 1.6 2.48 1.76 ;
      RECT 2.32 1.76 2.48 2.375 ;
      RECT 5.8 1.81 7.76 1.97 ;
      RECT 7.6 1.97 7.76 3.07 ;
      RECT 2.295 2.375 2.505 2.665 ;
      RECT 7.6 3.07 8.24 3.23 ;
      RECT 6.03 3.215 6.24 3.505 ;
      RECT 8.08 3.23 8.24 4.54 ;
      RECT 6.055 3.505 6.215 3.91 ;
      RECT 2.995 3.65 3.155 4.12 ;
      RECT 4.015 3.65 4.175 5.17 ;
      RECT 2.485 4.12 3.155 4.265 ;
      RECT 2.46 4.265 3.155 4.28 ;
      RECT 2.46 4.28 2.67 4.555 ;
      RECT 7.585 4.54 8.24 4.7 ;
      RECT 7.585 4.7 7.745 4.96 ;
      RECT 6.055 4.96 7.745 5.12 ;
      RECT 2.46 5.105 2.67 5.17 ;
      RECT 6.055 5.12 6.215 5.38 ;
      RECT 1.84 5.17 2.67 5.33 ;
      RECT 4.015 5.17 4.4 5.33 ;
      RECT 1.84 5.33 2 6.14 ;
      RECT 2.46 5.33 2.67 5.395 ;
      RECT 4.24 5.33 4.4 5.38 ;
      RECT 4.24 5.38 6.215 5.54 ;
      RECT 5.8 5.54 5.96 7.06 ;
      RECT 0.19 5.8 1.37 5.96 ;
      RECT 6.31 5.8 7.49 5.96 ;
      RECT 0.19 5.96 0.35 7.06 ;
      RECT 1.21 5.96 1.37 7.06 ;
      RECT 6.31 5.96 6.47 7.06 ;
      RECT 7.33 5.96 7.49 7.06 ;
      RECT 0.7 6.14 0.86 7.32 ;
      RECT 1.72 6.14 2 6.59 ;
      RECT 2.23 6.14 2.39 7.06 ;
      RECT 2.74 6.14 2.9 7.32 ;
      RECT 4.27 6.14 4.43 7.32 ;
      RECT 4.78 6.14 4.94 7.06 ;
      RECT 5.29 6.14 5.45 7.06 ;
      RECT 6.82 6.14 6.98 7.32 ;
      RECT 7.84 6.14 8 7.32 ;
      RECT 1.72 6.59 1.88 7.06 ;
    LAYER Via1 ;
      RECT 1.825 0.535 2.015 0.725 ;
      RECT 3.235 0.745 3.425 0.935 ;
      RECT 3.745 0.955 3.935 1.145 ;
      RECT 4.225 1.795 4.415 1.985 ;
      RECT 2.305 2.425 2.495 2.615 ;
      RECT 4.51 2.845 4.7 3.035 ;
      RECT 7.105 2.845 7.295 3.035 ;
      RECT 6.04 3.265 6.23 3.455 ;
      RECT 7.57 3.475 7.76 3.665 ;
      RECT 0.43 3.895 0.62 4.085 ;
      RECT 1.96 3.895 2.15 4.085 ;
      RECT 5.02 4.105 5.21 4.295 ;
      RECT 2.47 4.315 2.66 4.505 ;
      RECT 6.145 4.315 6.335 4.505 ;
      RECT 5.665 4.945 5.855 5.135 ;
      RECT 2.47 5.155 2.66 5.345 ;
      RECT 2.98 5.155 3.17 5.345 ;
      RECT 3.745 6.625 3.935 6.815 ;
    LAYER Metal2 ;
      RECT 2.78 0.11 4.45 0.31 ;
      RECT 2.78 0.31 2.98 0.32 ;
      RECT 4.25 0.31 4.45 0.74 ;
      RECT 2.465 0.32 2.98 0.52 ;
      RECT 1.82 0.485 2.02 0.53 ;
      RECT 2.465 0.52 2.665 0.53 ;
      RECT 1.82 0.53 2.665 0.73 ;
      RECT 1.82 0.73 2.02 0.775 ;
      RECT 4.25 0.74 5.98 0.94 ;
      RECT 5.78 0.94 5.98 3.215 ;
      RECT 2.3 2.375 2.5 2.42 ;
      RECT 2.3 2.42 2.665 2.665 ;
      RECT 2.465 2.665 2.665 5.395 ;
      RECT 5.78 3.215 6.235 3.46 ;
      RECT 6.035 3.46 6.235 3.505 ;
  END
END cc_fa_mirror_1

MACRO cc_fa_pt10r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_fa_pt10r_1 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 9.6 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 9.6 0.24 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 0.5 0.35 2.23 ;
        RECT 0.19 2.23 0.605 2.39 ;
        RECT 0.855 2.375 1.065 2.44 ;
        RECT 0.35 2.39 0.61 2.44 ;
        RECT 0.35 2.44 1.065 2.6 ;
        RECT 0.35 2.6 0.61 2.65 ;
        RECT 0.855 2.6 1.065 2.665 ;
        RECT 1.695 3.635 1.905 3.65 ;
        RECT 1.695 3.65 2.135 3.91 ;
        RECT 1.695 3.91 1.905 3.925 ;
        RECT 1.335 5.735 1.545 6.01 ;
        RECT 1.21 6.01 1.545 6.025 ;
        RECT 1.21 6.025 1.52 6.17 ;
        RECT 1.21 6.17 1.37 7.06 ;
      LAYER Metal2 ;
        RECT 0.86 2.375 1.06 2.42 ;
        RECT 0.86 2.42 1.135 2.665 ;
        RECT 0.935 2.665 1.135 3.47 ;
        RECT 0.935 3.47 1.9 3.67 ;
        RECT 0.935 3.67 1.135 4.73 ;
        RECT 1.7 3.67 1.9 3.925 ;
        RECT 0.935 4.73 1.54 4.93 ;
        RECT 1.34 4.93 1.54 6.025 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.21 3.07 1.88 3.23 ;
        RECT 1.21 3.23 1.37 3.65 ;
        RECT 1.72 3.23 1.88 3.28 ;
        RECT 2.27 3.23 2.53 3.28 ;
        RECT 1.72 3.28 2.53 3.44 ;
        RECT 2.27 3.44 2.53 3.49 ;
        RECT 2.32 3.49 2.53 3.65 ;
        RECT 0.955 3.65 1.37 3.86 ;
        RECT 2.32 3.65 2.645 3.86 ;
        RECT 0.955 3.86 1.115 3.91 ;
        RECT 2.485 3.86 2.645 3.91 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.78 0.5 4.94 0.71 ;
        RECT 4.67 0.71 4.94 0.97 ;
        RECT 4.78 0.97 4.94 1.39 ;
        RECT 4.78 1.39 5.195 1.55 ;
        RECT 5.035 1.55 5.195 1.81 ;
        RECT 6.615 1.745 6.825 1.81 ;
        RECT 5.035 1.81 6.825 1.97 ;
        RECT 6.615 1.97 6.825 2.035 ;
        RECT 6.615 3.005 6.825 3.295 ;
        RECT 6.64 3.295 6.8 3.65 ;
        RECT 6.565 3.65 6.8 3.91 ;
        RECT 6.64 3.91 6.8 4.12 ;
        RECT 6.64 4.12 6.98 4.28 ;
        RECT 6.82 4.28 6.98 5.38 ;
        RECT 5.68 5.38 6.98 5.54 ;
        RECT 5.68 5.54 5.84 6.14 ;
        RECT 5.68 6.14 5.96 6.59 ;
        RECT 5.8 6.59 5.96 7.06 ;
      LAYER Metal2 ;
        RECT 6.62 1.745 6.82 3.295 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.86 0.5 9.02 0.71 ;
        RECT 8.86 0.71 9.25 0.97 ;
        RECT 8.86 0.97 9.225 1.13 ;
        RECT 9.015 1.13 9.225 1.195 ;
        RECT 9.015 4.685 9.225 4.75 ;
        RECT 8.86 4.75 9.225 4.975 ;
        RECT 8.86 4.975 9.02 7.06 ;
      LAYER Metal2 ;
        RECT 9.02 0.905 9.22 4.975 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.84 0.5 8 1.39 ;
        RECT 7.84 1.39 9.2 1.55 ;
        RECT 8.99 1.55 9.25 1.81 ;
        RECT 9.04 1.81 9.2 4.33 ;
        RECT 8.35 4.33 9.2 4.49 ;
        RECT 8.35 4.49 8.51 4.96 ;
        RECT 8.08 4.96 8.51 5.12 ;
        RECT 8.08 5.12 8.24 5.59 ;
        RECT 7.84 5.59 8.24 5.75 ;
        RECT 7.84 5.75 8 7.06 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 2.23 0.24 2.39 1.1 ;
      RECT 6.82 0.24 6.98 1.1 ;
      RECT 8.35 0.24 8.51 1.1 ;
      RECT 1.695 0.485 1.905 0.55 ;
      RECT 3.255 0.485 3.465 0.5 ;
      RECT 3.735 0.485 3.945 0.775 ;
      RECT 0.7 0.5 0.86 1.18 ;
      RECT 1.21 0.5 1.37 0.55 ;
      RECT 2.74 0.5 2.9 1.115 ;
      RECT 3.25 0.5 3.465 0.775 ;
      RECT 4.27 0.5 4.43 1.115 ;
      RECT 5.29 0.5 5.45 0.655 ;
      RECT 5.8 0.5 5.96 1.115 ;
      RECT 6.31 0.5 6.47 1.115 ;
      RECT 7.33 0.5 7.49 1.81 ;
      RECT 1.21 0.55 1.905 0.71 ;
      RECT 5.265 0.655 5.475 0.945 ;
      RECT 1.21 0.71 1.37 1.1 ;
      RECT 1.695 0.71 1.905 0.775 ;
      RECT 1.72 0.775 1.88 1.1 ;
      RECT 3.25 0.775 3.41 1.1 ;
      RECT 3.76 0.775 3.92 1.1 ;
      RECT 5.29 0.945 5.45 1.1 ;
      RECT 2.715 1.115 2.925 1.405 ;
      RECT 4.245 1.115 4.455 1.405 ;
      RECT 5.8 1.115 6.47 1.34 ;
      RECT 0.7 1.18 1.04 1.34 ;
      RECT 0.88 1.34 1.04 1.39 ;
      RECT 6.03 1.34 6.24 1.405 ;
      RECT 0.88 1.39 1.88 1.55 ;
      RECT 1.72 1.55 1.88 1.6 ;
      RECT 1.72 1.6 2 1.76 ;
      RECT 8.535 1.745 8.745 1.81 ;
      RECT 1.84 1.76 2 2.23 ;
      RECT 7.33 1.81 8.745 1.97 ;
      RECT 7.33 1.97 7.49 2.23 ;
      RECT 8.535 1.97 8.745 2.035 ;
      RECT 8.055 2.165 8.265 2.455 ;
      RECT 1.84 2.23 2.645 2.39 ;
      RECT 5.8 2.23 7.49 2.39 ;
      RECT 2.485 2.39 2.645 2.44 ;
      RECT 5.8 2.39 5.96 3.07 ;
      RECT 2.485 2.44 3.665 2.6 ;
      RECT 8.095 2.455 8.255 2.65 ;
      RECT 3.505 2.6 3.665 2.86 ;
      RECT 6.16 2.65 7.235 2.81 ;
      RECT 8.095 2.65 8.51 2.81 ;
      RECT 6.16 2.81 6.32 4.75 ;
      RECT 7.075 2.81 7.235 3.91 ;
      RECT 8.35 2.81 8.51 3.07 ;
      RECT 2.995 2.86 3.92 3.02 ;
      RECT 2.995 3.02 3.155 5.38 ;
      RECT 3.76 3.02 3.92 3.07 ;
      RECT 3.76 3.07 4.175 3.23 ;
      RECT 5.545 3.07 5.96 3.23 ;
      RECT 8.35 3.07 8.72 3.23 ;
      RECT 7.815 3.215 8.025 3.505 ;
      RECT 4.015 3.23 4.175 3.425 ;
      RECT 5.545 3.23 5.705 4.33 ;
      RECT 8.56 3.23 8.72 3.65 ;
      RECT 3.99 3.425 4.2 3.715 ;
      RECT 4.695 3.425 4.905 3.65 ;
      RECT 7.84 3.505 8.025 3.65 ;
      RECT 0.445 3.65 0.605 4.75 ;
      RECT 3.505 3.65 3.665 4.33 ;
      RECT 4.695 3.65 5.195 3.715 ;
      RECT 7.84 3.65 8.255 3.91 ;
      RECT 8.56 3.65 8.765 3.86 ;
      RECT 4.015 3.715 4.175 3.91 ;
      RECT 4.72 3.715 5.195 4.07 ;
      RECT 8.605 3.86 8.765 3.91 ;
      RECT 7.84 3.91 8.24 4.07 ;
      RECT 4.78 4.07 4.94 4.265 ;
      RECT 7.84 4.07 8 4.475 ;
      RECT 4.755 4.265 4.965 4.555 ;
      RECT 3.505 4.33 3.92 4.49 ;
      RECT 5.2 4.33 5.705 4.49 ;
      RECT 7.815 4.475 8.025 4.765 ;
      RECT 3.76 4.49 3.92 4.54 ;
      RECT 5.2 4.49 5.36 4.96 ;
      RECT 3.76 4.54 4.175 4.7 ;
      RECT 2.295 4.685 2.505 4.75 ;
      RECT 5.655 4.685 5.865 4.75 ;
      RECT 4.015 4.7 4.175 4.96 ;
      RECT 0.445 4.75 2.505 4.91 ;
      RECT 5.655 4.75 6.32 4.91 ;
      RECT 3.48 4.895 3.69 5.185 ;
      RECT 2.295 4.91 2.505 4.975 ;
      RECT 5.655 4.91 5.865 4.975 ;
      RECT 4.015 4.96 5.36 5.12 ;
      RECT 0.7 5.17 1.52 5.33 ;
      RECT 3.505 5.185 3.665 5.8 ;
      RECT 0.7 5.33 0.86 7.06 ;
      RECT 1.36 5.33 1.52 5.38 ;
      RECT 1.36 5.38 3.155 5.54 ;
      RECT 7.305 5.525 7.515 5.815 ;
      RECT 3.505 5.8 3.92 5.96 ;
      RECT 7.33 5.815 7.49 7.06 ;
      RECT 3.76 5.96 3.92 7.06 ;
      RECT 0.19 6.14 0.35 6.365 ;
      RECT 1.72 6.14 1.88 6.65 ;
      RECT 2.23 6.14 2.39 7.32 ;
      RECT 2.74 6.14 2.9 6.365 ;
      RECT 3.25 6.14 3.41 6.155 ;
      RECT 4.27 6.14 4.43 6.785 ;
      RECT 4.78 6.14 4.94 6.155 ;
      RECT 5.29 6.14 5.45 6.785 ;
      RECT 6.31 6.14 6.47 6.155 ;
      RECT 6.82 6.14 6.98 7.32 ;
      RECT 8.35 6.14 8.51 7.32 ;
      RECT 3.25 6.155 3.465 6.445 ;
      RECT 4.755 6.155 4.965 6.445 ;
      RECT 6.285 6.155 6.495 6.445 ;
      RECT 0.165 6.365 0.375 6.655 ;
      RECT 2.715 6.365 2.925 6.655 ;
      RECT 3.25 6.445 3.41 7.06 ;
      RECT 4.78 6.445 4.94 7.06 ;
      RECT 6.31 6.445 6.47 7.06 ;
      RECT 1.72 6.65 2 6.785 ;
      RECT 0.19 6.655 0.35 7.06 ;
      RECT 2.74 6.655 2.9 7.06 ;
      RECT 1.72 6.785 2.025 7.06 ;
      RECT 4.245 6.785 4.455 7.075 ;
      RECT 5.265 6.785 5.475 7.075 ;
      RECT 1.815 7.06 2.025 7.075 ;
    LAYER Via1 ;
      RECT 1.705 0.535 1.895 0.725 ;
      RECT 3.265 0.535 3.455 0.725 ;
      RECT 3.745 0.535 3.935 0.725 ;
      RECT 5.275 0.705 5.465 0.895 ;
      RECT 9.025 0.955 9.215 1.145 ;
      RECT 2.725 1.165 2.915 1.355 ;
      RECT 4.255 1.165 4.445 1.355 ;
      RECT 6.04 1.165 6.23 1.355 ;
      RECT 6.625 1.795 6.815 1.985 ;
      RECT 8.545 1.795 8.735 1.985 ;
      RECT 8.065 2.215 8.255 2.405 ;
      RECT 0.865 2.425 1.055 2.615 ;
      RECT 6.625 3.055 6.815 3.245 ;
      RECT 7.825 3.265 8.015 3.455 ;
      RECT 4 3.475 4.19 3.665 ;
      RECT 4.705 3.475 4.895 3.665 ;
      RECT 1.705 3.685 1.895 3.875 ;
      RECT 4.765 4.315 4.955 4.505 ;
      RECT 7.825 4.525 8.015 4.715 ;
      RECT 2.305 4.735 2.495 4.925 ;
      RECT 5.665 4.735 5.855 4.925 ;
      RECT 9.025 4.735 9.215 4.925 ;
      RECT 3.49 4.945 3.68 5.135 ;
      RECT 7.315 5.575 7.505 5.765 ;
      RECT 1.345 5.785 1.535 5.975 ;
      RECT 3.265 6.205 3.455 6.395 ;
      RECT 4.765 6.205 4.955 6.395 ;
      RECT 6.295 6.205 6.485 6.395 ;
      RECT 0.175 6.415 0.365 6.605 ;
      RECT 2.725 6.415 2.915 6.605 ;
      RECT 1.825 6.835 2.015 7.025 ;
      RECT 4.255 6.835 4.445 7.025 ;
      RECT 5.275 6.835 5.465 7.025 ;
    LAYER Metal2 ;
      RECT 0.425 0.11 3.46 0.31 ;
      RECT 3.74 0.11 7.78 0.31 ;
      RECT 0.425 0.31 0.625 0.57 ;
      RECT 1.7 0.31 1.9 0.775 ;
      RECT 3.26 0.31 3.46 0.775 ;
      RECT 3.74 0.31 3.94 2 ;
      RECT 7.58 0.31 7.78 2.21 ;
      RECT 0.17 0.57 0.625 0.77 ;
      RECT 6.14 0.57 7 0.7 ;
      RECT 5.27 0.655 5.47 0.7 ;
      RECT 5.27 0.7 7 0.77 ;
      RECT 0.17 0.77 0.37 7.04 ;
      RECT 5.27 0.77 6.34 0.9 ;
      RECT 6.8 0.77 7 0.95 ;
      RECT 5.27 0.9 5.47 0.945 ;
      RECT 6.8 0.95 7.3 1.15 ;
      RECT 2.72 1.115 2.92 1.16 ;
      RECT 4.25 1.115 4.45 1.16 ;
      RECT 6.035 1.115 6.235 1.16 ;
      RECT 7.1 1.15 7.3 2.63 ;
      RECT 2.465 1.16 2.92 1.405 ;
      RECT 4.25 1.16 6.34 1.36 ;
      RECT 4.25 1.36 4.45 1.405 ;
      RECT 6.035 1.36 6.34 1.405 ;
      RECT 2.465 1.405 2.665 4.685 ;
      RECT 6.14 1.405 6.34 5.57 ;
      RECT 8.54 1.745 8.74 2.84 ;
      RECT 3.26 2 3.94 2.2 ;
      RECT 8.06 2.165 8.26 2.21 ;
      RECT 3.26 2.2 3.46 4.1 ;
      RECT 7.58 2.21 8.26 2.41 ;
      RECT 8.06 2.41 8.26 2.455 ;
      RECT 7.1 2.63 7.78 2.83 ;
      RECT 7.58 2.83 7.78 2.84 ;
      RECT 7.58 2.84 8.02 3.04 ;
      RECT 8.33 2.84 8.74 3.04 ;
      RECT 7.82 3.04 8.02 3.505 ;
      RECT 8.33 3.04 8.53 3.89 ;
      RECT 3.995 3.425 4.195 3.47 ;
      RECT 4.7 3.425 4.9 3.47 ;
      RECT 3.995 3.47 4.9 3.67 ;
      RECT 3.995 3.67 4.195 3.715 ;
      RECT 4.7 3.67 4.9 3.715 ;
      RECT 7.31 3.89 8.53 4.09 ;
      RECT 7.31 4.09 7.51 5.815 ;
      RECT 3.26 4.1 3.685 4.3 ;
      RECT 4.76 4.265 4.96 4.31 ;
      RECT 3.485 4.3 3.685 5.185 ;
      RECT 4.76 4.31 5.47 4.51 ;
      RECT 7.82 4.475 8.02 6.63 ;
      RECT 4.76 4.51 4.96 4.555 ;
      RECT 5.27 4.51 5.47 4.685 ;
      RECT 2.3 4.685 2.665 4.975 ;
      RECT 5.27 4.685 5.86 4.93 ;
      RECT 5.66 4.93 5.86 4.975 ;
      RECT 2.465 4.975 2.665 6.365 ;
      RECT 6.14 5.57 6.49 5.77 ;
      RECT 6.29 5.77 6.49 6.2 ;
      RECT 3.485 5.78 4.705 5.98 ;
      RECT 3.485 5.98 3.685 6.155 ;
      RECT 4.505 5.98 4.705 6.155 ;
      RECT 3.26 6.155 3.685 6.4 ;
      RECT 4.505 6.155 4.96 6.2 ;
      RECT 4.505 6.2 6.49 6.4 ;
      RECT 2.465 6.365 2.92 6.61 ;
      RECT 3.26 6.4 3.46 6.445 ;
      RECT 4.76 6.4 4.96 6.445 ;
      RECT 6.29 6.4 6.49 6.445 ;
      RECT 2.72 6.61 2.92 6.655 ;
      RECT 7.055 6.63 8.02 6.83 ;
      RECT 1.82 6.785 2.02 6.83 ;
      RECT 4.25 6.785 4.45 7.25 ;
      RECT 5.27 6.785 5.47 7.25 ;
      RECT 1.82 6.83 2.155 7.25 ;
      RECT 7.055 6.83 7.255 7.25 ;
      RECT 0.17 7.04 0.625 7.24 ;
      RECT 0.425 7.24 0.625 7.25 ;
      RECT 0.425 7.25 4.45 7.45 ;
      RECT 5.27 7.25 7.255 7.45 ;
  END
END cc_fa_pt10r_1

MACRO cc_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_tiehi 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 1.44 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.44 0.24 ;
    END
  END VSS
  PIN H
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 2.765 0.61 6.83 ;
        RECT 0.4 6.83 0.56 7.06 ;
    END
  END H
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.24 0.56 0.96 ;
      RECT 0.91 0.5 1.07 4.445 ;
      RECT 0.86 4.445 1.12 4.795 ;
      RECT 0.91 6.6 1.07 7.32 ;
  END
END cc_tiehi

MACRO cc_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cc_tielo 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 1.44 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.44 0.24 ;
    END
  END VSS
  PIN L
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.5 0.56 0.73 ;
        RECT 0.35 0.73 0.61 4.795 ;
    END
  END L
  OBS
    LAYER Metal1 ;
      RECT 0.91 0.24 1.07 0.96 ;
      RECT 0.86 2.765 1.12 3.115 ;
      RECT 0.91 3.115 1.07 7.06 ;
      RECT 0.4 6.6 0.56 7.32 ;
  END
END cc_tielo

MACRO cc_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN cc_tap 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 0.96 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VSS
END cc_tap

MACRO cc_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cc_fill_1 0 0 ;
  SIZE 0.48 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 0.48 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.48 0.24 ;
    END
  END VSS
END cc_fill_1

MACRO cc_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cc_fill_2 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 0.96 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VSS
END cc_fill_2

MACRO cc_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cc_fill_4 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 1.92 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
END cc_fill_4

MACRO cc_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cc_fill_8 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE cc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 3.84 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.84 0.24 ;
    END
  END VSS
END cc_fill_8

END LIBRARY
