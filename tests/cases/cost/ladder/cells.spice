* an RC ladder of 100 sections
.subckt ladder in out
r1 in n1 1k
c1 n1 0 10f
r2 n1 n2 1k
c2 n2 0 10f
r3 n2 n3 1k
c3 n3 0 10f
r4 n3 n4 1k
c4 n4 0 10f
r5 n4 n5 1k
c5 n5 0 10f
r6 n5 n6 1k
c6 n6 0 10f
r7 n6 n7 1k
c7 n7 0 10f
r8 n7 n8 1k
c8 n8 0 10f
r9 n8 n9 1k
c9 n9 0 10f
r10 n9 n10 1k
c10 n10 0 10f
r11 n10 n11 1k
c11 n11 0 10f
r12 n11 n12 1k
c12 n12 0 10f
r13 n12 n13 1k
c13 n13 0 10f
r14 n13 n14 1k
c14 n14 0 10f
r15 n14 n15 1k
c15 n15 0 10f
r16 n15 n16 1k
c16 n16 0 10f
r17 n16 n17 1k
c17 n17 0 10f
r18 n17 n18 1k
c18 n18 0 10f
r19 n18 n19 1k
c19 n19 0 10f
r20 n19 n20 1k
c20 n20 0 10f
r21 n20 n21 1k
c21 n21 0 10f
r22 n21 n22 1k
c22 n22 0 10f
r23 n22 n23 1k
c23 n23 0 10f
r24 n23 n24 1k
c24 n24 0 10f
r25 n24 n25 1k
c25 n25 0 10f
r26 n25 n26 1k
c26 n26 0 10f
r27 n26 n27 1k
c27 n27 0 10f
r28 n27 n28 1k
c28 n28 0 10f
r29 n28 n29 1k
c29 n29 0 10f
r30 n29 n30 1k
c30 n30 0 10f
r31 n30 n31 1k
c31 n31 0 10f
r32 n31 n32 1k
c32 n32 0 10f
r33 n32 n33 1k
c33 n33 0 10f
r34 n33 n34 1k
c34 n34 0 10f
r35 n34 n35 1k
c35 n35 0 10f
r36 n35 n36 1k
c36 n36 0 10f
r37 n36 n37 1k
c37 n37 0 10f
r38 n37 n38 1k
c38 n38 0 10f
r39 n38 n39 1k
c39 n39 0 10f
r40 n39 n40 1k
c40 n40 0 10f
r41 n40 n41 1k
c41 n41 0 10f
r42 n41 n42 1k
c42 n42 0 10f
r43 n42 n43 1k
c43 n43 0 10f
r44 n43 n44 1k
c44 n44 0 10f
r45 n44 n45 1k
c45 n45 0 10f
r46 n45 n46 1k
c46 n46 0 10f
r47 n46 n47 1k
c47 n47 0 10f
r48 n47 n48 1k
c48 n48 0 10f
r49 n48 n49 1k
c49 n49 0 10f
r50 n49 n50 1k
c50 n50 0 10f
r51 n50 n51 1k
c51 n51 0 10f
r52 n51 n52 1k
c52 n52 0 10f
r53 n52 n53 1k
c53 n53 0 10f
r54 n53 n54 1k
c54 n54 0 10f
r55 n54 n55 1k
c55 n55 0 10f
r56 n55 n56 1k
c56 n56 0 10f
r57 n56 n57 1k
c57 n57 0 10f
r58 n57 n58 1k
c58 n58 0 10f
r59 n58 n59 1k
c59 n59 0 10f
r60 n59 n60 1k
c60 n60 0 10f
r61 n60 n61 1k
c61 n61 0 10f
r62 n61 n62 1k
c62 n62 0 10f
r63 n62 n63 1k
c63 n63 0 10f
r64 n63 n64 1k
c64 n64 0 10f
r65 n64 n65 1k
c65 n65 0 10f
r66 n65 n66 1k
c66 n66 0 10f
r67 n66 n67 1k
c67 n67 0 10f
r68 n67 n68 1k
c68 n68 0 10f
r69 n68 n69 1k
c69 n69 0 10f
r70 n69 n70 1k
c70 n70 0 10f
r71 n70 n71 1k
c71 n71 0 10f
r72 n71 n72 1k
c72 n72 0 10f
r73 n72 n73 1k
c73 n73 0 10f
r74 n73 n74 1k
c74 n74 0 10f
r75 n74 n75 1k
c75 n75 0 10f
r76 n75 n76 1k
c76 n76 0 10f
r77 n76 n77 1k
c77 n77 0 10f
r78 n77 n78 1k
c78 n78 0 10f
r79 n78 n79 1k
c79 n79 0 10f
r80 n79 n80 1k
c80 n80 0 10f
r81 n80 n81 1k
c81 n81 0 10f
r82 n81 n82 1k
c82 n82 0 10f
r83 n82 n83 1k
c83 n83 0 10f
r84 n83 n84 1k
c84 n84 0 10f
r85 n84 n85 1k
c85 n85 0 10f
r86 n85 n86 1k
c86 n86 0 10f
r87 n86 n87 1k
c87 n87 0 10f
r88 n87 n88 1k
c88 n88 0 10f
r89 n88 n89 1k
c89 n89 0 10f
r90 n89 n90 1k
c90 n90 0 10f
r91 n90 n91 1k
c91 n91 0 10f
r92 n91 n92 1k
c92 n92 0 10f
r93 n92 n93 1k
c93 n93 0 10f
r94 n93 n94 1k
c94 n94 0 10f
r95 n94 n95 1k
c95 n95 0 10f
r96 n95 n96 1k
c96 n96 0 10f
r97 n96 n97 1k
c97 n97 0 10f
r98 n97 n98 1k
c98 n98 0 10f
r99 n98 n99 1k
c99 n99 0 10f
r100 n99 out 1k
c100 out 0 10f
.ends
