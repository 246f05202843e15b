cell: layout_toy
groups:
  - name: bias
    kind: pmos
    rows:
      - XBIAS XTAIL XCL
  - name: pair
    kind: pmos
    pattern:
      - D XMA1 XMB1 D
      - D XMB2 XMA2 D
  - name: load
    kind: nmos
    rows:
      - XML1 XML2 XRST
      - D XCS D
    caps: [XC1]
  - name: logic
    kind: digital
    rows:
      - XINP
      - XINN
