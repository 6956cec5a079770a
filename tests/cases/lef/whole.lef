VERSION 5.7 ;
MACRO fo16_inv_4
  CLASS CORE ;
  SIZE 1.380 BY 5.440 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END A
  PIN VGND
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END VGND
  PIN VNB
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END VNB
  PIN VPB
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END VPB
  PIN VPWR
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END VPWR
  PIN Y
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END Y
END fo16_inv_4
END LIBRARY
