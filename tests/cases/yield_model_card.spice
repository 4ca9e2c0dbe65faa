* Test card of pheref_model at the parameter defaults of the model
* source, a stand-in for the fitted card in the tests alone.
.model nominal pheref_model (
+ tnom=27 vdd_nom=1.8 vref_nom=0.5 ratio=8 is_unit=1e-17
+ nf=1 xti=3 eg=1.12 rser=0 rser_t1=0 vos1=0 vos1_t1=0
+ vos1_t2=0 vos1_sup=0 vos2=0 vos2_t1=0 vos2_t2=0 vos2_sup=0 r1=26.9e3
+ r2=132e3 rfix=194e3 seg4=19.5e3 seg3=9.8e3 seg2=4.9e3
+ seg1=2.4e3 seg0=1.2e3 tc1=0 tc2=0 n_ptat=0.5
+ n_t1=0 n_t2=0 n_sup=0 n_out=0 m_ctat=0.25
+ m_t1=0 m_t2=0 m_sup=0 m_out=0 ron4=50
+ ron3=50 ron2=50 ron1=50 ron0=50 ron_t1=0
+ ron_t2=0 ron_von=0.5 vlogic=0.02 offset=0 tilt=0
+ )
