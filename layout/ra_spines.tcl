set spines {
    vicm -57   {ch0 ch1 ch4}
    vbnc -45   {ch0 ch1 ch2}
    vss  -33.5 {ch0 ch1 ch2 ch4}
    vbp  -28   {ch0 ch1 ch2 ch3}
    otap -25   {ch2 ch4}
    vdd  -20   {ch2 ch3}
    nd   -18.5 {ch0 ch1}
    xp   -16   {ch2 ch4}
    vpc  11.3  {ch0 ch3}
    xn   16    {ch2 ch4}
    cmn  20    {ch1 ch2}
    otan 25    {ch2 ch4}
    resp 32    {ch2 ch4}
    rp1  33.5  {ch2 ch4}
    rp2  35    {ch2 ch4}
    rn1  36.5  {ch2 ch4}
    rn2  38    {ch2 ch4}
    resn 39.5  {ch2 ch4}
    cmc  41    {ch2 ch3 ch4}
}
