VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# written by ducat.lef from an earlier layout of ducat_det2r_1, whose D pin has no via place clear of Metal2

MACRO ducat_det2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ducat_det2r_1 0 0 ;
  SIZE 30.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 0.42 1.52 3.02 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 13.235 2.83 13.235 2.86 13.2 2.86 13.2 3.02 13.235 3.02 13.235 3.145 13.525 3.145 13.525 3.02 14.165 3.02 14.165 2.86 13.525 2.86 13.525 2.83 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 7.855 1.645 7.855 1.855 8.145 1.855 8.145 1.83 20.655 1.83 20.655 1.855 20.945 1.855 20.945 1.645 20.655 1.645 20.655 1.67 8.145 1.67 8.145 1.645 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 27.36 0.6 27.36 0.76 27.41 0.76 27.41 2.86 27.36 2.86 27.36 3.02 28.64 3.02 28.64 2.86 27.57 2.86 27.57 0.76 28.64 0.76 28.64 0.6 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 26.44 0.42 26.44 0.6 24.91 0.6 24.91 0.76 24.96 0.76 24.96 2.86 24.91 2.86 24.91 3.02 26.6 3.02 26.6 2.76 26.44 2.76 26.44 2.86 25.12 2.86 25.12 0.76 26.6 0.76 26.6 0.42 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 30.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 30.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0.59 0.22 0.59 1.28 0.54 1.28 0.54 1.44 1.18 1.44 1.18 1.28 0.75 1.28 0.75 0.22 ;
      POLYGON 29.97 0.22 29.97 1.28 27.75 1.28 27.75 1.44 30.18 1.44 30.18 1.28 30.13 1.28 30.13 0.22 ;
      POLYGON 3.23 0.42 3.23 0.445 3.165 0.445 3.165 0.76 3.455 0.76 3.455 0.445 3.39 0.445 3.39 0.42 ;
      POLYGON 6.92 0.42 6.92 0.94 4.36 0.94 4.36 0.76 4.425 0.76 4.425 0.445 4.135 0.445 4.135 0.76 4.2 0.76 4.2 1.1 21.945 1.1 21.945 0.89 21.655 0.89 21.655 0.94 16.225 0.94 16.225 0.89 15.935 0.89 15.935 0.94 14.57 0.94 14.57 0.76 14.635 0.76 14.635 0.445 14.57 0.445 14.57 0.42 14.41 0.42 14.41 0.445 14.345 0.445 14.345 0.76 14.41 0.76 14.41 0.94 11.98 0.94 11.98 0.42 11.82 0.42 11.82 0.94 7.08 0.94 7.08 0.42 ;
      POLYGON 5.17 0.42 5.17 0.445 5.105 0.445 5.105 0.76 5.395 0.76 5.395 0.445 5.33 0.445 5.33 0.42 ;
      POLYGON 7.92 0.42 7.92 0.445 7.855 0.445 7.855 0.76 8.145 0.76 8.145 0.445 8.08 0.445 8.08 0.42 ;
      POLYGON 9.88 0.42 9.88 0.445 9.815 0.445 9.815 0.76 10.105 0.76 10.105 0.445 10.04 0.445 10.04 0.42 ;
      POLYGON 10.38 0.42 10.38 0.445 10.315 0.445 10.315 0.76 10.605 0.76 10.605 0.445 10.54 0.445 10.54 0.42 ;
      POLYGON 13.91 0.42 13.91 0.445 13.845 0.445 13.845 0.76 14.135 0.76 14.135 0.445 14.07 0.445 14.07 0.42 ;
      POLYGON 16.5 0.42 16.5 0.445 16.435 0.445 16.435 0.76 16.725 0.76 16.725 0.445 16.66 0.445 16.66 0.42 ;
      POLYGON 18.26 0.42 18.26 0.445 18.195 0.445 18.195 0.76 18.485 0.76 18.485 0.445 18.42 0.445 18.42 0.42 ;
      POLYGON 18.76 0.42 18.76 0.445 18.695 0.445 18.695 0.76 18.985 0.76 18.985 0.445 18.92 0.445 18.92 0.42 ;
      POLYGON 20.72 0.42 20.72 0.445 20.655 0.445 20.655 0.76 20.945 0.76 20.945 0.445 20.88 0.445 20.88 0.42 ;
      POLYGON 21.22 0.42 21.22 0.445 21.155 0.445 21.155 0.76 21.445 0.76 21.445 0.445 21.38 0.445 21.38 0.42 ;
      POLYGON 23.48 0.42 23.48 0.445 23.415 0.445 23.415 0.76 23.705 0.76 23.705 0.445 23.64 0.445 23.64 0.42 ;
      POLYGON 23.98 0.42 23.98 0.445 23.915 0.445 23.915 0.76 24.205 0.76 24.205 0.445 24.14 0.445 24.14 0.42 ;
      RECT 2.195 0.445 2.485 0.76 ;
      RECT 6.385 0.445 6.675 0.76 ;
      RECT 9.345 0.445 9.635 0.76 ;
      RECT 11.295 0.445 11.585 0.76 ;
      RECT 12.215 0.445 12.505 0.76 ;
      RECT 12.725 0.445 13.015 0.76 ;
      RECT 13.235 0.445 13.525 0.76 ;
      RECT 14.955 0.445 15.245 0.76 ;
      RECT 15.465 0.445 15.755 0.76 ;
      RECT 16.905 0.445 17.195 0.76 ;
      RECT 19.165 0.445 19.455 0.76 ;
      RECT 22.125 0.445 22.415 0.76 ;
      RECT 1.7 1.28 24.78 1.44 ;
      RECT 25.3 1.28 27.23 1.44 ;
      RECT 6.315 1.645 6.745 1.855 ;
      RECT 22.055 1.645 22.485 1.855 ;
      RECT 23.845 1.645 24.275 1.855 ;
      POLYGON 0.32 2.06 0.32 2.22 0.37 2.22 0.37 3.56 0.53 3.56 0.53 2.22 1.18 2.22 1.18 2.06 ;
      RECT 1.7 2.06 24.78 2.22 ;
      RECT 25.3 2.06 27.23 2.22 ;
      POLYGON 27.75 2.06 27.75 2.22 30.19 2.22 30.19 3.56 30.35 3.56 30.35 2.22 30.4 2.22 30.4 2.06 ;
      POLYGON 2.195 2.4 2.195 2.61 2.26 2.61 2.26 2.86 2.21 2.86 2.21 3.02 2.47 3.02 2.47 2.86 2.42 2.86 2.42 2.61 2.485 2.61 2.485 2.56 3.165 2.56 3.165 2.61 3.455 2.61 3.455 2.56 3.895 2.56 3.895 2.65 4.155 2.65 4.155 2.56 4.405 2.56 4.405 2.65 4.665 2.65 4.665 2.56 7.42 2.56 7.42 3.02 7.58 3.02 7.58 2.56 12.485 2.56 12.485 2.65 12.745 2.65 12.745 2.56 13.845 2.56 13.845 2.61 14.135 2.61 14.135 2.56 15.225 2.56 15.225 2.65 15.485 2.65 15.485 2.56 16.435 2.56 16.435 2.61 16.725 2.61 16.725 2.56 21.155 2.56 21.155 2.61 21.445 2.61 21.445 2.56 21.58 2.56 21.58 2.4 ;
      POLYGON 5.17 2.76 5.17 2.83 5.105 2.83 5.105 3.145 5.395 3.145 5.395 2.83 5.33 2.83 5.33 2.76 ;
      POLYGON 7.92 2.76 7.92 2.83 7.855 2.83 7.855 3.145 8.145 3.145 8.145 2.83 8.08 2.83 8.08 2.76 ;
      POLYGON 9.88 2.76 9.88 2.83 9.815 2.83 9.815 3.145 10.105 3.145 10.105 2.83 10.04 2.83 10.04 2.76 ;
      POLYGON 10.38 2.76 10.38 2.83 10.315 2.83 10.315 3.145 10.605 3.145 10.605 2.83 10.54 2.83 10.54 2.76 ;
      POLYGON 14.41 2.76 14.41 2.83 14.345 2.83 14.345 3.145 14.635 3.145 14.635 2.83 14.57 2.83 14.57 2.76 ;
      POLYGON 16 2.76 16 2.83 15.935 2.83 15.935 3.145 16.225 3.145 16.225 2.83 16.16 2.83 16.16 2.76 ;
      POLYGON 18.26 2.76 18.26 2.83 18.195 2.83 18.195 3.145 18.485 3.145 18.485 2.83 18.42 2.83 18.42 2.76 ;
      POLYGON 18.76 2.76 18.76 2.83 18.695 2.83 18.695 3.145 18.985 3.145 18.985 2.83 18.92 2.83 18.92 2.76 ;
      POLYGON 20.72 2.76 20.72 2.83 20.655 2.83 20.655 3.145 20.945 3.145 20.945 2.83 20.88 2.83 20.88 2.76 ;
      POLYGON 21.72 2.76 21.72 2.83 21.655 2.83 21.655 3.145 21.945 3.145 21.945 2.83 21.88 2.83 21.88 2.76 ;
      POLYGON 23.48 2.76 23.48 2.83 23.415 2.83 23.415 3.145 23.705 3.145 23.705 2.83 23.64 2.83 23.64 2.76 ;
      POLYGON 23.98 2.76 23.98 2.83 23.915 2.83 23.915 3.145 24.205 3.145 24.205 2.83 24.14 2.83 24.14 2.76 ;
      RECT 4.135 2.83 4.425 3.145 ;
      RECT 6.385 2.83 6.675 3.145 ;
      RECT 8.835 2.83 9.125 3.145 ;
      RECT 12.725 2.83 13.015 3.145 ;
      RECT 14.955 2.83 15.245 3.145 ;
      RECT 15.465 2.83 15.755 3.145 ;
      RECT 16.905 2.83 17.195 3.145 ;
      RECT 19.675 2.83 19.965 3.145 ;
      RECT 22.125 2.83 22.415 3.145 ;
    LAYER Via1 ;
      RECT 2.245 0.56 2.435 0.75 ;
      RECT 3.215 0.56 3.405 0.75 ;
      RECT 4.185 0.56 4.375 0.75 ;
      RECT 5.155 0.56 5.345 0.75 ;
      RECT 6.435 0.56 6.625 0.75 ;
      RECT 7.905 0.56 8.095 0.75 ;
      RECT 9.395 0.56 9.585 0.75 ;
      RECT 9.865 0.56 10.055 0.75 ;
      RECT 10.365 0.56 10.555 0.75 ;
      RECT 11.345 0.56 11.535 0.75 ;
      RECT 12.265 0.56 12.455 0.75 ;
      RECT 12.775 0.56 12.965 0.75 ;
      RECT 13.285 0.56 13.475 0.75 ;
      RECT 13.895 0.56 14.085 0.75 ;
      RECT 14.395 0.56 14.585 0.75 ;
      RECT 15.005 0.56 15.195 0.75 ;
      RECT 15.515 0.56 15.705 0.75 ;
      RECT 16.485 0.56 16.675 0.75 ;
      RECT 16.955 0.56 17.145 0.75 ;
      RECT 18.245 0.56 18.435 0.75 ;
      RECT 18.745 0.56 18.935 0.75 ;
      RECT 19.215 0.56 19.405 0.75 ;
      RECT 20.705 0.56 20.895 0.75 ;
      RECT 21.205 0.56 21.395 0.75 ;
      RECT 22.175 0.56 22.365 0.75 ;
      RECT 23.465 0.56 23.655 0.75 ;
      RECT 23.965 0.56 24.155 0.75 ;
      RECT 15.985 0.9 16.175 1.09 ;
      RECT 21.705 0.9 21.895 1.09 ;
      RECT 6.435 1.655 6.625 1.845 ;
      RECT 7.905 1.655 8.095 1.845 ;
      RECT 20.705 1.655 20.895 1.845 ;
      RECT 22.175 1.655 22.365 1.845 ;
      RECT 23.965 1.655 24.155 1.845 ;
      RECT 2.245 2.41 2.435 2.6 ;
      RECT 3.215 2.41 3.405 2.6 ;
      RECT 13.895 2.41 14.085 2.6 ;
      RECT 16.485 2.41 16.675 2.6 ;
      RECT 21.205 2.41 21.395 2.6 ;
      RECT 4.185 2.84 4.375 3.03 ;
      RECT 5.155 2.84 5.345 3.03 ;
      RECT 6.435 2.84 6.625 3.03 ;
      RECT 7.905 2.84 8.095 3.03 ;
      RECT 8.885 2.84 9.075 3.03 ;
      RECT 9.865 2.84 10.055 3.03 ;
      RECT 10.365 2.84 10.555 3.03 ;
      RECT 12.775 2.84 12.965 3.03 ;
      RECT 13.285 2.84 13.475 3.03 ;
      RECT 14.395 2.84 14.585 3.03 ;
      RECT 15.005 2.84 15.195 3.03 ;
      RECT 15.515 2.84 15.705 3.03 ;
      RECT 15.985 2.84 16.175 3.03 ;
      RECT 16.955 2.84 17.145 3.03 ;
      RECT 18.245 2.84 18.435 3.03 ;
      RECT 18.745 2.84 18.935 3.03 ;
      RECT 19.725 2.84 19.915 3.03 ;
      RECT 20.705 2.84 20.895 3.03 ;
      RECT 21.705 2.84 21.895 3.03 ;
      RECT 22.175 2.84 22.365 3.03 ;
      RECT 23.465 2.84 23.655 3.03 ;
      RECT 23.965 2.84 24.155 3.03 ;
    LAYER Metal2 ;
      POLYGON 9.86 0.105 9.86 3.08 10.06 3.08 10.06 0.305 12.77 0.305 12.77 3.08 12.97 3.08 12.97 0.105 ;
      POLYGON 18.24 0.105 18.24 3.08 18.44 3.08 18.44 0.305 19.21 0.305 19.21 0.8 19.41 0.8 19.41 0.305 19.72 0.305 19.72 3.08 19.92 3.08 19.92 0.305 23.46 0.305 23.46 3.08 23.66 3.08 23.66 0.105 ;
      RECT 2.24 0.51 2.44 2.65 ;
      RECT 3.21 0.51 3.41 2.65 ;
      RECT 4.18 0.51 4.38 3.08 ;
      POLYGON 9.39 0.51 9.39 3.29 9.08 3.29 9.08 2.79 8.88 2.79 8.88 3.29 5.35 3.29 5.35 0.755 5.395 0.755 5.395 0.555 5.105 0.555 5.105 0.755 5.15 0.755 5.15 3.49 10.56 3.49 10.56 0.755 10.605 0.755 10.605 0.555 10.315 0.555 10.315 0.755 10.36 0.755 10.36 3.29 9.59 3.29 9.59 0.51 ;
      POLYGON 13.28 0.51 13.28 3.49 15.2 3.49 15.2 0.51 15 0.51 15 3.29 13.48 3.29 13.48 0.51 ;
      RECT 13.89 0.51 14.09 2.65 ;
      RECT 14.39 0.51 14.59 3.08 ;
      POLYGON 16.95 0.51 16.95 3.29 15.71 3.29 15.71 0.755 15.755 0.755 15.755 0.555 15.465 0.555 15.465 0.755 15.51 0.755 15.51 3.49 18.94 3.49 18.94 0.755 18.985 0.755 18.985 0.555 18.695 0.555 18.695 0.755 18.74 0.755 18.74 3.29 17.15 3.29 17.15 0.51 ;
      RECT 16.48 0.51 16.68 2.65 ;
      POLYGON 6.385 0.555 6.385 0.755 6.43 0.755 6.43 3.08 6.63 3.08 6.63 0.755 6.675 0.755 6.675 0.555 ;
      POLYGON 7.855 0.555 7.855 0.755 7.9 0.755 7.9 3.08 8.1 3.08 8.1 0.755 8.145 0.755 8.145 0.555 ;
      RECT 11.295 0.555 12.505 0.755 ;
      POLYGON 20.655 0.555 20.655 0.755 20.7 0.755 20.7 3.08 20.9 3.08 20.9 0.755 20.945 0.755 20.945 0.555 ;
      POLYGON 21.155 0.555 21.155 0.755 21.2 0.755 21.2 2.65 21.4 2.65 21.4 0.755 21.445 0.755 21.445 0.555 ;
      POLYGON 22.125 0.555 22.125 0.755 22.17 0.755 22.17 3.08 22.37 3.08 22.37 0.755 22.415 0.755 22.415 0.555 ;
      POLYGON 23.915 0.555 23.915 0.755 23.96 0.755 23.96 3.08 24.16 3.08 24.16 0.755 24.205 0.755 24.205 0.555 ;
      RECT 15.98 0.85 16.18 3.08 ;
      RECT 21.7 0.85 21.9 3.08 ;
  END
END ducat_det2r_1

END LIBRARY
