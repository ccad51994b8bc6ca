* Kitwell model card at tt, fitted by make model-cards (signoff sim model) on the extracted core
* kept fixed here as the input of the compression test
.model kitwell kitwell_lna r_in=12.3351155 l_in=6.36646349e-10 c_in=3.21104588e-13 gm=0.0618114353 cubic=-0.512230924 r_first=20.290523 f_first=7.56926544e+09 q_first=0.703920915 gain_second=5.03543386 f_second=1.34234227e+10 cubic_second=-8.93799005 r_out=35.4609568 gain_out=0.798190855 cubic_out=-0.296627067 noise_in=6.83013836e-19 tau_on=8.60609874e-09 tau_off=4.03133095e-10 i_active=0.0198091646 i_down=3.91628165e-08 r_iref=6041.69298
