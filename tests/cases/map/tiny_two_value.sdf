(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "tiny")
 (DATE "Mon Dec 21 09:40:00 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "tiny")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u_inv/A (0.000000::0.000000))
    (INTERCONNECT b u_nand/B (0.000000::0.000000))
    (INTERCONNECT b u_aoi/B1 (0.000000::0.000000))
    (INTERCONNECT c u_aoi/A2 (0.000000::0.000000))
    (INTERCONNECT s u_mux/S (0.000000::0.000000))
    (INTERCONNECT en_b u_ebuf/TE_B (0.000000::0.000000))
    (INTERCONNECT u_aoi/Y u_mux/A0 (0.000000::0.000000))
    (INTERCONNECT u_aoi/Y u_out/A (0.000000::0.000000))
    (INTERCONNECT u_ebuf/Z z (0.000000::0.000000))
    (INTERCONNECT u_inv/Y u_nand/A (0.000000::0.000000))
    (INTERCONNECT u_inv/Y u_mux/A1 (0.000000::0.000000))
    (INTERCONNECT u_mux/Y y (0.000000::0.000000))
    (INTERCONNECT u_nand/Y u_aoi/A1 (0.000000::0.000000))
    (INTERCONNECT u_nand/Y u_ebuf/A (0.000000::0.000000))
    (INTERCONNECT u_out/Y w (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "tiny_aoi21")
  (INSTANCE u_aoi)
  (DELAY
   (ABSOLUTE
    (COND A2 == 1'b1 && B1 == 1'b0
     (IOPATH A1 Y (0.215626::0.216947) (0.220103::0.223572)))
    (COND A1 == 1'b1 && B1 == 1'b0
     (IOPATH A2 Y (0.172654::0.172654) (0.179597::0.179597)))
    (COND (A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)
     (IOPATH B1 Y (0.200306::0.200306) (0.207225::0.207225)))
   )
  )
 )
 (CELL
  (CELLTYPE "tiny_ebuf")
  (INSTANCE u_ebuf)
  (DELAY
   (ABSOLUTE
    (COND TE_B == 1'b0
     (IOPATH A Z (0.626028::0.634107) (0.648455::0.651693)))
    (IOPATH TE_B Z (0.499244::0.499244) (0.507366::0.507366))
   )
  )
 )
 (CELL
  (CELLTYPE "tiny_inv")
  (INSTANCE u_inv)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.057309::0.057309) (0.063902::0.063902))
   )
  )
 )
 (CELL
  (CELLTYPE "tiny_mux2i")
  (INSTANCE u_mux)
  (DELAY
   (ABSOLUTE
    (COND A1 == 1'b1 && S == 1'b0
     (IOPATH A0 Y (0.499029::0.559293) (0.502575::0.564738)))
    (COND A1 == 1'b0 && S == 1'b0
     (IOPATH A0 Y (0.448833::0.503550) (0.453271::0.509839)))
    (COND A0 == 1'b1 && S == 1'b1
     (IOPATH A1 Y (0.420068::0.420068) (0.418968::0.418968)))
    (COND A0 == 1'b0 && S == 1'b1
     (IOPATH A1 Y (0.383833::0.383833) (0.383502::0.383502)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S Y (0.403607::0.403607) (0.411170::0.411170)))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S Y (0.373293::0.373293) (0.380887::0.380887)))
   )
  )
 )
 (CELL
  (CELLTYPE "tiny_nand2")
  (INSTANCE u_nand)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b1
     (IOPATH A Y (0.102836::0.102836) (0.106729::0.106729)))
    (COND A == 1'b1
     (IOPATH B Y (0.100760::0.100760) (0.106938::0.106938)))
   )
  )
 )
 (CELL
  (CELLTYPE "tiny_inv")
  (INSTANCE u_out)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.148118::0.169622) (0.157289::0.180351))
   )
  )
 )
)
